// APB register block of the clock generator.
module karvel_registers (
  input  logic        clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // CONTROL
  output logic        enable,
  output logic        standby,
  output logic        output_allowed,
  output logic        spread_enable,
  output logic        spread_deep,
  output logic [4:0]  ratio,
  output logic        ratio_written,
  output logic        band_trim_override,
  output logic [3:0]  band_manual,
  output logic [2:0]  trim_manual,
  output logic        pump_override,
  output logic [4:0]  pump_manual,
  output logic        modulation_override,
  output logic [7:0]  modulation_manual,
  output logic [7:0]  acquire_wait,
  output logic [11:0] track_wait,
  output logic [7:0]  centre_correction,
  output logic [15:0] pump_constant,
  output logic [15:0] modulation_constant,

  // STATUS
  input  logic [4:0]  state_code,
  input  logic        lock,
  input  logic        lock_lost,
  input  logic        failed,
  input  logic [1:0]  failure_cause,
  input  logic [3:0]  band,
  input  logic [2:0]  trim,
  input  logic [4:0]  pump_code,
  input  logic [7:0]  modulation_code,
  input  logic [11:0] pump_count_up,
  input  logic [11:0] pump_count_down,
  input  logic [11:0] modulation_count_high,
  input  logic [11:0] modulation_count_low,
  input  logic [11:0] lock_count,
  input  logic [11:0] search_count,
  input  logic [7:0]  slew_stored
);

  // ADDRESS MAP
  localparam logic [7:0] CONTROL           = 8'h00;
  localparam logic [7:0] RATIO             = 8'h04;
  localparam logic [7:0] STATUS            = 8'h08;
  localparam logic [7:0] CODES             = 8'h0C;
  localparam logic [7:0] OVERRIDE          = 8'h10;
  localparam logic [7:0] TIMING            = 8'h14;
  localparam logic [7:0] CONSTANTS         = 8'h18;
  localparam logic [7:0] PUMP_COUNTS       = 8'h1C;
  localparam logic [7:0] MODULATION_COUNTS = 8'h20;
  localparam logic [7:0] LOCK_COUNTS       = 8'h24;
  localparam logic [7:0] SLEW              = 8'h28;

  // RESET VALUES
  localparam logic [4:0]  RATIO_RESET               = 5'd16;
  localparam logic [7:0]  ACQUIRE_WAIT_RESET        = 8'd8;
  localparam logic [11:0] TRACK_WAIT_RESET          = 12'd200;
  localparam logic [7:0]  CENTRE_CORRECTION_RESET   = 8'h01;   // +0.5 count, half counts
  localparam logic [15:0] PUMP_CONSTANT_RESET       = 16'd660;    // PFD and pump small-signal gain, centred over corners
  localparam logic [15:0] MODULATION_CONSTANT_RESET = 16'd8365;

  logic        access;
  logic        writable;
  logic        readable;
  logic        ratio_valid;
  logic        error;
  logic        write;
  logic        lost;
  logic [31:0] read_data;

  logic [31:0] slew_word;

  assign access    = psel && penable;
  assign slew_word = {{24{slew_stored[7]}}, slew_stored};

  always_comb begin
    writable  = 1'b0;
    readable  = 1'b1;
    read_data = '0;
    case (paddr)
      CONTROL: begin
        writable  = 1'b1;
        read_data = {27'd0, spread_deep, spread_enable, output_allowed, standby, enable};
      end
      RATIO: begin
        writable  = 1'b1;
        read_data = {27'd0, ratio};
      end
      STATUS:   read_data = {18'd0, failure_cause, 1'b0, failed, lost, lock, 3'd0, state_code};
      CODES:    read_data = {8'd0, modulation_code, 3'd0, pump_code, 1'b0, trim, band};
      OVERRIDE: begin
        writable  = 1'b1;
        read_data = {1'b0, modulation_override, pump_override, band_trim_override, 4'd0,
                     modulation_manual, 3'd0, pump_manual, 1'b0, trim_manual, band_manual};
      end
      TIMING: begin
        writable  = 1'b1;
        read_data = {4'd0, centre_correction, track_wait, acquire_wait};
      end
      CONSTANTS: begin
        writable  = 1'b1;
        read_data = {modulation_constant, pump_constant};
      end
      PUMP_COUNTS:       read_data = {4'd0, pump_count_down, 4'd0, pump_count_up};
      MODULATION_COUNTS: read_data = {4'd0, modulation_count_low, 4'd0, modulation_count_high};
      LOCK_COUNTS:       read_data = {4'd0, search_count, 4'd0, lock_count};
      SLEW:              read_data = slew_word;
      default:           readable  = 1'b0;
    endcase
  end

  // Bad accesses change nothing: an unmapped address, a write to a read-only
  // register, or a ratio outside 8 to 16.
  assign ratio_valid = pwdata[4:0] >= 5'd8 && pwdata[4:0] <= 5'd16 && pwdata[31:5] == '0;
  assign error       = !readable || (pwrite && !writable) || (pwrite && paddr == RATIO && !ratio_valid);
  assign write       = access && pwrite && !error;

  assign pready  = 1'b1;
  assign pslverr = access && error;
  assign prdata  = (access && !pwrite && !error) ? read_data : 32'd0;

  // CLOCK GATE
  // The gate opens on psel, which is up from the setup phase, so its enable has settled a whole
  // cycle before the write edge. The sticky bit and the ratio strobe also open it while they move.
  logic register_clock;

  karvel_clock_gate register_gate (
    .clk (clk), .rst_n (rst_n), .enable (psel || lock_lost || ratio_written), .gated_clk (register_clock)
  );

  always_ff @(posedge register_clock or negedge rst_n) begin
    if (!rst_n) begin
      enable              <= 1'b0;
      standby             <= 1'b0;
      output_allowed      <= 1'b0;
      spread_enable       <= 1'b0;
      spread_deep         <= 1'b0;
      ratio               <= RATIO_RESET;
      ratio_written       <= 1'b0;
      band_trim_override  <= 1'b0;
      band_manual         <= '0;
      trim_manual         <= 3'd4;
      pump_override       <= 1'b0;
      pump_manual         <= 5'd16;
      modulation_override <= 1'b0;
      modulation_manual   <= '0;
      acquire_wait        <= ACQUIRE_WAIT_RESET;
      track_wait          <= TRACK_WAIT_RESET;
      centre_correction   <= CENTRE_CORRECTION_RESET;
      pump_constant       <= PUMP_CONSTANT_RESET;
      modulation_constant <= MODULATION_CONSTANT_RESET;
      lost                <= 1'b0;
    end else begin
      ratio_written <= 1'b0;

      if (write) begin
        case (paddr)
          CONTROL: begin
            enable         <= pwdata[0];
            standby        <= pwdata[1];
            output_allowed <= pwdata[2];
            spread_enable  <= pwdata[3];
            spread_deep    <= pwdata[4];
          end
          RATIO: begin
            ratio         <= pwdata[4:0];
            ratio_written <= 1'b1;
          end
          OVERRIDE: begin
            band_manual         <= pwdata[3:0];
            trim_manual         <= pwdata[6:4];
            pump_manual         <= pwdata[12:8];
            modulation_manual   <= pwdata[23:16];
            band_trim_override  <= pwdata[28];
            pump_override       <= pwdata[29];
            modulation_override <= pwdata[30];
          end
          TIMING: begin
            acquire_wait      <= pwdata[7:0];
            track_wait        <= pwdata[19:8];
            centre_correction <= pwdata[27:20];
          end
          CONSTANTS: begin
            pump_constant       <= pwdata[15:0];
            modulation_constant <= pwdata[31:16];
          end
          default: ;
        endcase
      end

      // The loss-of-lock bit is sticky until a one is written to CONTROL bit 8.
      if (lock_lost) lost <= 1'b1;
      else if (write && paddr == CONTROL && pwdata[8]) lost <= 1'b0;
    end
  end

endmodule
