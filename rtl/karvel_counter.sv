// Oscillator cycle counter over a gated window of the count prescaler.
module karvel_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,
  input  logic        start,
  input  logic [7:0]  length,        // reference cycles with the gate open
  input  logic [5:0]  prescaler,     // synchronised prescaler bits
  output logic        count_enable,
  output logic        closed,        // gate has just closed
  output logic        done,
  output logic [11:0] result
);

  typedef enum logic [1:0] {IDLE, OPEN, DRAIN} phase_t;

  phase_t      phase;
  logic [7:0]  remaining;
  logic [1:0]  drain;
  logic [5:0]  start_value;
  logic [5:0]  wraps;
  logic        previous_top;
  logic        wrap;

  // A wrap is a falling edge of prescaler bit 5, which runs at most at 1/64 of the
  // ring, so the synchronised bit never misses an edge at 50 MHz.
  assign wrap = previous_top & ~prescaler[5];

  assign done   = phase == DRAIN && drain == 2'd0 && !abort;
  assign result = {wraps + {5'd0, wrap}, 6'd0} + {6'd0, prescaler} - {6'd0, start_value};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      remaining    <= '0;
      drain        <= '0;
      start_value  <= '0;
      wraps        <= '0;
      previous_top <= 1'b0;
      count_enable <= 1'b0;
      closed       <= 1'b0;
    end else begin
      previous_top <= prescaler[5];
      closed       <= 1'b0;

      if (abort) begin
        phase        <= IDLE;
        count_enable <= 1'b0;
      end else begin
        case (phase)
          IDLE: begin
            if (start) begin
              phase        <= OPEN;
              count_enable <= 1'b1;
              remaining    <= length - 8'd1;
              start_value  <= prescaler;
              wraps        <= '0;
            end
          end

          OPEN: begin
            if (wrap) wraps <= wraps + 6'd1;
            if (remaining == 8'd0) begin
              phase        <= DRAIN;
              count_enable <= 1'b0;
              closed       <= 1'b1;
              drain        <= 2'd3;
            end else begin
              remaining <= remaining - 8'd1;
            end
          end

          // The gate pin lags this flop by the output register, and the frozen bits then
          // need two synchroniser flops, so the result is read three cycles after the close,
          // with any wrap still in flight added.
          DRAIN: begin
            if (drain == 2'd0) begin
              phase <= IDLE;
            end else begin
              if (wrap) wraps <= wraps + 6'd1;
              drain <= drain - 2'd1;
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
