import math

import numpy as np
from numba import njit

# SCALARS
S_C1, S_C2, S_R1_ACQUIRE, S_R1_TRACK, S_CB = 0, 1, 2, 3, 4
S_PRESET_VOLTAGE, S_PRESET_G1, S_PRESET_GC = 5, 6, 7
S_PFD_RESET, S_DIVIDER_DELAY, S_RELEASE_OFFSET, S_GATE_DELAY = 8, 9, 10, 11
S_READY_DELAY, S_SETTLE_DELAY, S_PUMP_CHARGE, S_MODULATION_CHARGE = 12, 13, 14, 15
S_GRID_START, S_GRID_STEP, S_VDD, S_HOLD_TIME = 16, 17, 18, 19
SCALARS = 20

# VOLTAGE TABLES
V_OFFSET, V_GM, V_LEAKAGE, V_CAL_UP, V_CAL_DOWN, V_MOD_SCALE = 0, 1, 2, 3, 4, 5
VOLTAGE_TABLES = 6

# PUMP TABLES, in the order of parameters.PUMP_TABLES
T_PROP_ACQ_UP, T_PROP_ACQ_DOWN, T_PROP_TRK_UP, T_PROP_TRK_DOWN = 0, 1, 2, 3
T_INT_ACQ_UP, T_INT_ACQ_DOWN, T_INT_FIRE_UP, T_INT_FIRE_DOWN = 4, 5, 6, 7
T_PROP_FORCED_UP, T_PROP_FORCED_DOWN = 8, 9

# PINS
P_ENABLE, P_PRESET, P_PFD, P_ACQUIRE, P_FIRE, P_DIVIDER_RESET = 0, 1, 2, 3, 4, 5
P_FORCE_UP, P_FORCE_DOWN, P_PUMP_CODE, P_BAND, P_TRIM, P_RATIO = 6, 7, 8, 9, 10, 11
P_MOD_ENABLE, P_MOD_RAISE, P_CHOP, P_CAL_UP, P_CAL_DOWN, P_MOD_CODE = 12, 13, 14, 15, 16, 17
P_COUNT_ENABLE, P_OUTPUT_ENABLE = 18, 19
PINS = 20

# The logic drives these from the reference's falling edge, away from the PFD pulses.
FALLING_PINS = np.array([P_FIRE, P_MOD_ENABLE, P_MOD_RAISE, P_CHOP, P_MOD_CODE])

# CHARGE TABLES, in the order of parameters.CHARGE_TABLES
C_PROP_ACQ, C_INT_ACQ, C_PROP_TRK, C_INT_FIRE = 0, 1, 2, 3

# STATE
X_V1, X_VC, X_VB, X_PHASE, X_UP, X_DOWN, X_RESET_LEFT = 0, 1, 2, 3, 4, 5, 6
X_TARGET, X_DIVIDER_ON, X_FEEDBACK_LEFT, X_PRESCALER, X_GATE_PHASE = 7, 8, 9, 10, 11
X_BIAS_TIME, X_LAST_ERROR, X_FEEDBACK_SEEN, X_CYCLES = 12, 13, 14, 15
X_AGE, X_TAIL_P, X_TAIL_P_SIGN, X_TAIL_I, X_TAIL_I_SIGN = 16, 17, 18, 19, 20
X_HELD = 21                 # the modulation pump's slow copy of C1
STATES = 22

# INTERVAL COEFFICIENTS
# control and buffer output are a[i] + c[i] t + d[i] exp(-kappa t) + alpha[i] exp(l1 t) + beta[i] exp(l2 t)
K_ALPHA_C, K_BETA_C, K_A_C, K_C_C, K_D_C = 0, 1, 2, 3, 4
K_ALPHA_B, K_BETA_B, K_A_B, K_C_B, K_D_B = 5, 6, 7, 8, 9
K_L1, K_L2, K_KAPPA, K_P0, K_P1, K_PE, K_RUNNING = 10, 11, 12, 13, 14, 15, 16
COEFFICIENTS = 17

# EVENTS
E_END, E_RESET, E_FEEDBACK, E_FALL, E_GATE, E_SETTLE, E_CROSS, E_TAIL = 0, 1, 2, 3, 4, 5, 6, 7

NEVER = -1.0
SHORTEST_TAIL = 1e-15
LONGEST_SEGMENT = 5e-9
LOWEST_FREQUENCY = 1e6

GAUSS_NODES = np.array([-0.9324695142031521, -0.6612093864662645, -0.2386191860831969,
                        0.2386191860831969, 0.6612093864662645, 0.9324695142031521])
GAUSS_WEIGHTS = np.array([0.1713244923791704, 0.3607615730481386, 0.4679139345726910,
                          0.4679139345726910, 0.3607615730481386, 0.1713244923791704])


# TABLE LOOK-UP

@njit(cache=True)
def linear(row, scalars, voltage):
    position = (voltage - scalars[S_GRID_START]) / scalars[S_GRID_STEP]
    last = row.shape[0] - 1
    if position <= 0.0:
        return row[0]
    if position >= last:
        return row[last]
    index = int(position)
    share = position - index
    return row[index] + share * (row[index + 1] - row[index])


@njit(cache=True)
def frequency(values, slopes, scalars, control):
    """Cubic Hermite between grid points, straight along the end slope outside the grid."""
    step = scalars[S_GRID_STEP]
    position = (control - scalars[S_GRID_START]) / step
    last = values.shape[0] - 1
    if position <= 0.0:
        result = values[0] + slopes[0] * position * step
    elif position >= last:
        result = values[last] + slopes[last] * (position - last) * step
    else:
        index = int(position)
        if index >= last:
            index = last - 1
        s = position - index
        s2 = s * s
        s3 = s2 * s
        result = ((2 * s3 - 3 * s2 + 1) * values[index] + (s3 - 2 * s2 + s) * step * slopes[index]
                  + (-2 * s3 + 3 * s2) * values[index + 1] + (s3 - s2) * step * slopes[index + 1])
    if result < LOWEST_FREQUENCY:
        return LOWEST_FREQUENCY
    return result


# FILTER BETWEEN EVENTS

@njit(cache=True)
def coefficients(state, active, scalars, voltage_tables, pump_tables, modulation_table, period, out):
    v1 = state[X_V1]
    vc = state[X_VC]
    enable = active[P_ENABLE] != 0
    bias_on = enable and state[X_BIAS_TIME] >= scalars[S_SETTLE_DELAY]
    acquire = active[P_ACQUIRE] != 0

    r1 = scalars[S_R1_ACQUIRE] if acquire else scalars[S_R1_TRACK]
    g = 1.0 / r1
    c1 = scalars[S_C1]
    c2 = scalars[S_C2]
    cb = scalars[S_CB]

    gm = 0.0
    offset = 0.0
    integral_current = linear(voltage_tables[V_LEAKAGE], scalars, v1)
    control_current = 0.0
    dump_current = 0.0

    if bias_on:
        gm = linear(voltage_tables[V_GM], scalars, v1)
        offset = linear(voltage_tables[V_OFFSET], scalars, v1)
        code = active[P_PUMP_CODE]
        up = state[X_UP]
        down = state[X_DOWN]

        # proportional pump into the control node
        mode_up = T_PROP_ACQ_UP if acquire else T_PROP_TRK_UP
        mode_down = T_PROP_ACQ_DOWN if acquire else T_PROP_TRK_DOWN
        up_on = up
        down_on = down
        if state[X_TAIL_P] > 0.0:
            if state[X_TAIL_P_SIGN] > 0.0:
                up_on = 1.0
            else:
                down_on = 1.0
        if active[P_FORCE_UP] != 0:
            mode_up = T_PROP_FORCED_UP
            up_on = 1.0
        if active[P_FORCE_DOWN] != 0:
            mode_down = T_PROP_FORCED_DOWN
            down_on = 1.0
        source = linear(pump_tables[mode_up, code], scalars, vc)
        sink = linear(pump_tables[mode_down, code], scalars, vc)
        control_current += up_on * source - down_on * sink
        dump_current += (1.0 - up_on) * source - (1.0 - down_on) * sink

        # integral pump into C1
        if acquire or active[P_FIRE] != 0:
            table_up = T_INT_ACQ_UP if acquire else T_INT_FIRE_UP
            table_down = T_INT_ACQ_DOWN if acquire else T_INT_FIRE_DOWN
            source = linear(pump_tables[table_up, code], scalars, v1)
            sink = linear(pump_tables[table_down, code], scalars, v1)
            up_on = up
            down_on = down
            if state[X_TAIL_I] > 0.0:
                if state[X_TAIL_I_SIGN] > 0.0:
                    up_on = 1.0
                else:
                    down_on = 1.0
            integral_current += up_on * source - down_on * sink
            dump_current += (1.0 - up_on) * source - (1.0 - down_on) * sink

        # modulation pump and calibration leg into C1
        if active[P_MOD_ENABLE] != 0:
            chop = active[P_CHOP]
            scale = linear(voltage_tables[V_MOD_SCALE], scalars, state[X_HELD])
            if active[P_MOD_RAISE] != 0:
                integral_current += scale * modulation_table[chop, 0, active[P_MOD_CODE]]
            else:
                integral_current -= scale * modulation_table[chop, 1, active[P_MOD_CODE]]
            integral_current += scalars[S_MODULATION_CHARGE] / period
        if active[P_CAL_UP] != 0:
            integral_current += linear(voltage_tables[V_CAL_UP], scalars, v1)
        if active[P_CAL_DOWN] != 0:
            integral_current -= linear(voltage_tables[V_CAL_DOWN], scalars, v1)
        if active[P_PFD] != 0:
            integral_current += scalars[S_PUMP_CHARGE] / period

    # the pumps' and junctions' own headroom stops C1 at the rails
    if (v1 >= scalars[S_VDD] and integral_current > 0.0) or (v1 <= 0.0 and integral_current < 0.0):
        integral_current = 0.0

    # C1 alone: a ramp, or a decay towards the preset divider
    g_preset = 0.0
    g_control = 0.0
    kappa = 0.0
    if active[P_PRESET] != 0:
        g_preset = scalars[S_PRESET_G1]
        g_control = scalars[S_PRESET_GC]
        kappa = g_preset / c1
        final = scalars[S_PRESET_VOLTAGE] + integral_current / g_preset
        p0 = final
        p1 = 0.0
        pe = v1 - final
    else:
        p0 = v1
        p1 = integral_current / c1
        pe = 0.0

    # control node and buffer output, driven by C1 through the buffer's Gm
    a11 = -(g + g_control) / c2
    a12 = g / c2
    a21 = g / cb
    a22 = -(g + gm) / cb
    u0c = (control_current + g_control * scalars[S_PRESET_VOLTAGE]) / c2
    u0b = (gm * (offset + p0) + dump_current) / cb
    u1b = gm * p1 / cb
    ueb = gm * pe / cb

    det = a11 * a22 - a12 * a21
    trace = a11 + a22
    ac = 0.0
    ab = 0.0
    cc = 0.0
    cbv = 0.0
    dc = 0.0
    db = 0.0
    if abs(det) > 1e-12 * trace * trace:
        # particular solution a + c t + d exp(-kappa t)
        cc = a12 * u1b / det
        cbv = -a11 * u1b / det
        rc = cc - u0c
        rb = cbv - u0b
        ac = (a22 * rc - a12 * rb) / det
        ab = (-a21 * rc + a11 * rb) / det
        if kappa > 0.0 and ueb != 0.0:
            m11 = a11 + kappa
            m22 = a22 + kappa
            shifted = m11 * m22 - a12 * a21
            dc = a12 * ueb / shifted
            db = -m11 * ueb / shifted

    disc = trace * trace / 4.0 - det
    root = math.sqrt(disc) if disc > 0.0 else 0.0
    if root < 1e-9 * abs(trace):
        root = 1e-9 * abs(trace)
    l1 = trace / 2.0 - root
    l2 = trace / 2.0 + root
    yc = vc - ac - dc
    yb = state[X_VB] - ab - db
    gap = l1 - l2
    out[K_ALPHA_C] = ((a11 - l2) * yc + a12 * yb) / gap
    out[K_ALPHA_B] = (a21 * yc + (a22 - l2) * yb) / gap
    out[K_BETA_C] = -((a11 - l1) * yc + a12 * yb) / gap
    out[K_BETA_B] = -(a21 * yc + (a22 - l1) * yb) / gap
    out[K_A_C] = ac
    out[K_C_C] = cc
    out[K_D_C] = dc
    out[K_A_B] = ab
    out[K_C_B] = cbv
    out[K_D_B] = db
    out[K_L1] = l1
    out[K_L2] = l2
    out[K_KAPPA] = kappa
    out[K_P0] = p0
    out[K_P1] = p1
    out[K_PE] = pe
    out[K_RUNNING] = 1.0 if bias_on else 0.0


@njit(cache=True)
def control_at(k, t):
    value = k[K_A_C] + k[K_C_C] * t + k[K_ALPHA_C] * math.exp(k[K_L1] * t) + k[K_BETA_C] * math.exp(k[K_L2] * t)
    if k[K_D_C] != 0.0:
        value += k[K_D_C] * math.exp(-k[K_KAPPA] * t)
    return value


@njit(cache=True)
def buffer_at(k, t):
    value = k[K_A_B] + k[K_C_B] * t + k[K_ALPHA_B] * math.exp(k[K_L1] * t) + k[K_BETA_B] * math.exp(k[K_L2] * t)
    if k[K_D_B] != 0.0:
        value += k[K_D_B] * math.exp(-k[K_KAPPA] * t)
    return value


@njit(cache=True)
def integral_at(k, t):
    value = k[K_P0] + k[K_P1] * t
    if k[K_PE] != 0.0:
        value += k[K_PE] * math.exp(-k[K_KAPPA] * t)
    return value


# OSCILLATOR PHASE

@njit(cache=True)
def next_break(k, x, end):
    """Segments grow geometrically through the fast buffer transient, then stay under the slow limit."""
    rate = -k[K_L1]
    limit = LONGEST_SEGMENT
    slow = -k[K_L2]
    if slow > 0.0 and 1.0 / slow < limit:
        limit = 1.0 / slow
    if k[K_KAPPA] > 0.0 and 1.0 / k[K_KAPPA] < limit:
        limit = 1.0 / k[K_KAPPA]
    step = limit
    if rate > 0.0 and x * rate < 32.0:
        fast = 1.0 / rate if x * rate < 1.0 else x
        if fast < step:
            step = fast
    if x + step > end:
        return end
    return x + step


@njit(cache=True)
def phase_between(k, start, stop, values, slopes, scalars):
    """Oscillator cycles from start to stop (negative if stop comes first), Gauss-Legendre on each segment."""
    if k[K_RUNNING] == 0.0 or stop == start:
        return 0.0
    sign = 1.0
    low = start
    high = stop
    if stop < start:
        sign = -1.0
        low = stop
        high = start
    total = 0.0
    x = low
    while x < high:
        y = next_break(k, x, high)
        middle = 0.5 * (x + y)
        half = 0.5 * (y - x)
        part = 0.0
        for i in range(6):
            part += GAUSS_WEIGHTS[i] * frequency(values, slopes, scalars, control_at(k, middle + half * GAUSS_NODES[i]))
        total += part * half
        x = y
    return sign * total


@njit(cache=True)
def crossing(k, length, cycles, values, slopes, scalars):
    """Time within [0, length] at which the oscillator has run the given cycles, by guarded Newton steps."""
    low = 0.0
    high = length
    t = cycles / frequency(values, slopes, scalars, control_at(k, 0.0))
    if t > length:
        t = length
    done = phase_between(k, 0.0, t, values, slopes, scalars)
    for _ in range(60):
        miss = done - cycles
        if abs(miss) <= 1e-13 * max(1.0, cycles):
            return t
        if miss > 0.0:
            high = t
        else:
            low = t
        step = miss / frequency(values, slopes, scalars, control_at(k, t))
        after = t - step
        if after <= low or after >= high:
            after = 0.5 * (low + high)
        if abs(after - t) < 1e-19:
            return after
        done += phase_between(k, t, after, values, slopes, scalars)
        t = after
        if high - low < 1e-19:
            return t
    return t


# ONE REFERENCE PERIOD

@njit(cache=True)
def advance(state, k, length):
    state[X_V1] = integral_at(k, length)
    state[X_VC] = control_at(k, length)
    state[X_VB] = buffer_at(k, length)


@njit(cache=True)
def table_excess(table, scalars, voltage, phase, phases):
    """Excess charge of a comparison from its table over voltage grid and phase, held beyond both."""
    last = phases.shape[0] - 1
    if phase <= phases[0]:
        return linear(table[:, 0], scalars, voltage)
    if phase >= phases[last]:
        return linear(table[:, last], scalars, voltage)
    index = 0
    while phases[index + 1] < phase:
        index += 1
    share = (phase - phases[index]) / (phases[index + 1] - phases[index])
    low = linear(table[:, index], scalars, voltage)
    high = linear(table[:, index + 1], scalars, voltage)
    return low + share * (high - low)


@njit(cache=True)
def set_tail(state, left, sign, excess, source, sink, reset):
    """The pump that owes charge after the reset runs on for the time its current takes to deliver it."""
    state[left] = NEVER
    if excess > 0.0 and source > 0.0 and excess / source > SHORTEST_TAIL:
        state[left] = reset + excess / source
        state[sign] = 1.0
    elif excess < 0.0 and sink > 0.0 and -excess / sink > SHORTEST_TAIL:
        state[left] = reset - excess / sink
        state[sign] = -1.0


@njit(cache=True)
def start_tails(state, active, phase, scalars, pump_tables, excess, phases):
    """At the second PFD edge of a comparison, with the phase error it closes (feedback late positive), the
    charge that the pumps deliver beyond their DC currents over the PFD's pulses becomes a tail."""
    if active[P_ENABLE] == 0 or state[X_BIAS_TIME] < scalars[S_SETTLE_DELAY]:
        return
    code = active[P_PUMP_CODE]
    acquire = active[P_ACQUIRE] != 0
    reset = scalars[S_PFD_RESET]
    vc = state[X_VC]
    v1 = state[X_V1]
    if active[P_FORCE_UP] == 0 and active[P_FORCE_DOWN] == 0:
        table = C_PROP_ACQ if acquire else C_PROP_TRK
        up = T_PROP_ACQ_UP if acquire else T_PROP_TRK_UP
        down = T_PROP_ACQ_DOWN if acquire else T_PROP_TRK_DOWN
        extra = table_excess(excess[table, code], scalars, vc, phase, phases)
        set_tail(state, X_TAIL_P, X_TAIL_P_SIGN, extra, linear(pump_tables[up, code], scalars, vc),
                 linear(pump_tables[down, code], scalars, vc), reset)
    if acquire or active[P_FIRE] != 0:
        table = C_INT_ACQ if acquire else C_INT_FIRE
        up = T_INT_ACQ_UP if acquire else T_INT_FIRE_UP
        down = T_INT_ACQ_DOWN if acquire else T_INT_FIRE_DOWN
        extra = table_excess(excess[table, code], scalars, v1, phase, phases)
        set_tail(state, X_TAIL_I, X_TAIL_I_SIGN, extra, linear(pump_tables[up, code], scalars, v1),
                 linear(pump_tables[down, code], scalars, v1), reset)


@njit(cache=True)
def apply_pins(state, active, pins, scalars, pump_tables, excess, phases):
    """Pins change just after the reference rising edge, as the logic's flip-flops drive them."""
    trailing = False
    if active[P_PFD] != 0:
        if state[X_UP] == 0.0:
            state[X_UP] = 1.0
            if state[X_DOWN] != 0.0 and state[X_RESET_LEFT] < 0.0:
                state[X_RESET_LEFT] = scalars[S_PFD_RESET]
                trailing = True
            elif state[X_DOWN] == 0.0:
                state[X_AGE] = 0.0

    if pins[P_ENABLE] != 0 and active[P_ENABLE] == 0:
        state[X_BIAS_TIME] = 0.0
    if pins[P_ENABLE] == 0:
        state[X_BIAS_TIME] = NEVER
    if pins[P_PFD] == 0:
        state[X_UP] = 0.0
        state[X_DOWN] = 0.0
        state[X_RESET_LEFT] = NEVER
        state[X_AGE] = NEVER
        state[X_TAIL_P] = NEVER
        state[X_TAIL_I] = NEVER
        trailing = False
    if pins[P_DIVIDER_RESET] != 0:
        state[X_DIVIDER_ON] = 0.0
        state[X_FEEDBACK_LEFT] = NEVER
    elif state[X_DIVIDER_ON] == 0.0:
        state[X_DIVIDER_ON] = 1.0
        state[X_TARGET] = math.floor(state[X_PHASE]) + pins[P_RATIO] + scalars[S_RELEASE_OFFSET]

    gate = active[P_COUNT_ENABLE]
    held = np.empty(len(FALLING_PINS), dtype=np.int64)
    for i in range(len(FALLING_PINS)):
        held[i] = active[FALLING_PINS[i]]
    for i in range(PINS):
        active[i] = pins[i]
    for i in range(len(FALLING_PINS)):
        active[FALLING_PINS[i]] = held[i]
    active[P_COUNT_ENABLE] = gate

    # the down pulse led, so the feedback was early by the pulse's age
    if trailing:
        start_tails(state, active, -state[X_AGE], scalars, pump_tables, excess, phases)


@njit(cache=True)
def apply_falling(active, pins):
    for i in range(len(FALLING_PINS)):
        active[FALLING_PINS[i]] = pins[FALLING_PINS[i]]


@njit(cache=True)
def set_gate(state, active, value):
    if value != 0 and active[P_COUNT_ENABLE] == 0:
        state[X_GATE_PHASE] = state[X_PHASE]
    if value == 0 and active[P_COUNT_ENABLE] != 0:
        state[X_PRESCALER] += math.floor(state[X_PHASE]) - math.floor(state[X_GATE_PHASE])
    active[P_COUNT_ENABLE] = value


@njit(cache=True)
def run_period(state, active, pins, period, scalars, voltage_tables, pump_tables, modulation_table,
               ring_values, ring_slopes, excess, phases):
    apply_pins(state, active, pins, scalars, pump_tables, excess, phases)
    values = ring_values[active[P_BAND], active[P_TRIM]]
    slopes = ring_slopes[active[P_BAND], active[P_TRIM]]
    k = np.empty(COEFFICIENTS)
    gate_delay = scalars[S_GATE_DELAY]
    fall_done = False
    gate_done = False
    t = 0.0

    while True:
        # next known event
        when = period
        kind = E_END
        if state[X_RESET_LEFT] >= 0.0 and t + state[X_RESET_LEFT] < when:
            when = t + state[X_RESET_LEFT]
            kind = E_RESET
        if state[X_FEEDBACK_LEFT] >= 0.0 and t + state[X_FEEDBACK_LEFT] < when:
            when = t + state[X_FEEDBACK_LEFT]
            kind = E_FEEDBACK
        for tail in (X_TAIL_P, X_TAIL_I):
            if state[tail] >= 0.0 and t + state[tail] < when:
                when = t + state[tail]
                kind = E_TAIL
        if not gate_done and gate_delay < when:
            when = max(gate_delay, t)
            kind = E_GATE
        if not fall_done and 0.5 * period < when:
            when = max(0.5 * period, t)
            kind = E_FALL
        bias = state[X_BIAS_TIME]
        settle = scalars[S_SETTLE_DELAY]
        if bias >= 0.0 and bias < settle and t + settle - bias < when:
            when = t + settle - bias
            kind = E_SETTLE

        coefficients(state, active, scalars, voltage_tables, pump_tables, modulation_table, period, k)
        length = when - t

        # the oscillator may reach the divider's next count first
        cycles = phase_between(k, 0.0, length, values, slopes, scalars)
        if state[X_DIVIDER_ON] != 0.0 and k[K_RUNNING] != 0.0 and state[X_PHASE] + cycles >= state[X_TARGET]:
            length = crossing(k, length, state[X_TARGET] - state[X_PHASE], values, slopes, scalars)
            when = t + length
            kind = E_CROSS
            cycles = state[X_TARGET] - state[X_PHASE]

        advance(state, k, length)
        state[X_PHASE] += cycles
        if state[X_RESET_LEFT] >= 0.0:
            state[X_RESET_LEFT] = max(state[X_RESET_LEFT] - length, 0.0)
        if state[X_FEEDBACK_LEFT] >= 0.0:
            state[X_FEEDBACK_LEFT] = max(state[X_FEEDBACK_LEFT] - length, 0.0)
        for timer in (X_TAIL_P, X_TAIL_I):
            if state[timer] >= 0.0:
                state[timer] = max(state[timer] - length, 0.0)
        if state[X_AGE] >= 0.0:
            state[X_AGE] += length
        if state[X_BIAS_TIME] >= 0.0:
            state[X_BIAS_TIME] += length
        t = when

        if kind == E_END:
            break
        elif kind == E_RESET:
            state[X_UP] = 0.0
            state[X_DOWN] = 0.0
            state[X_RESET_LEFT] = NEVER
            state[X_AGE] = NEVER
        elif kind == E_TAIL:
            # a remainder under the time resolution would stop the period here for good
            for tail in (X_TAIL_P, X_TAIL_I):
                if 0.0 <= state[tail] <= SHORTEST_TAIL:
                    state[tail] = NEVER
        elif kind == E_FEEDBACK:
            state[X_FEEDBACK_LEFT] = NEVER
            state[X_LAST_ERROR] = t if t <= 0.5 * period else t - period
            state[X_FEEDBACK_SEEN] = 1.0
            if active[P_PFD] != 0 and state[X_DOWN] == 0.0:
                state[X_DOWN] = 1.0
                if state[X_UP] != 0.0 and state[X_RESET_LEFT] < 0.0:
                    state[X_RESET_LEFT] = scalars[S_PFD_RESET]
                    # the up pulse led, so the feedback was late by its age
                    start_tails(state, active, state[X_AGE], scalars, pump_tables, excess, phases)
                elif state[X_UP] == 0.0:
                    state[X_AGE] = 0.0
        elif kind == E_CROSS:
            state[X_PHASE] = state[X_TARGET]
            state[X_TARGET] += active[P_RATIO]
            state[X_FEEDBACK_LEFT] = scalars[S_DIVIDER_DELAY]
        elif kind == E_FALL:
            fall_done = True
            apply_falling(active, pins)
        elif kind == E_GATE:
            gate_done = True
            set_gate(state, active, pins[P_COUNT_ENABLE])
        elif kind == E_SETTLE:
            state[X_BIAS_TIME] = settle

    # The pump's copy of C1 follows it at once while the DAC is off, and with its hold time while it runs
    if active[P_MOD_ENABLE] != 0:
        state[X_HELD] += (state[X_V1] - state[X_HELD]) * (1.0 - math.exp(-period / scalars[S_HOLD_TIME]))
    else:
        state[X_HELD] = state[X_V1]

    # whole cycles move to the counter so the phase keeps its resolution
    whole = math.floor(state[X_PHASE])
    state[X_PHASE] -= whole
    state[X_TARGET] -= whole
    state[X_GATE_PHASE] -= whole
    state[X_CYCLES] += whole


@njit(cache=True)
def run_periods(state, active, pins, period, cycles, scalars, voltage_tables, pump_tables, modulation_table,
                ring_values, ring_slopes, excess, phases, record):
    """Whole reference periods with the pins held; record[i] takes the phase error, C1, control and the
    oscillator's cycles at the end of period i when record has rows."""
    for i in range(cycles):
        state[X_FEEDBACK_SEEN] = 0.0
        run_period(state, active, pins, period, scalars, voltage_tables, pump_tables, modulation_table,
                   ring_values, ring_slopes, excess, phases)
        if i < record.shape[0]:
            record[i, 0] = state[X_LAST_ERROR] if state[X_FEEDBACK_SEEN] != 0.0 else np.nan
            record[i, 1] = state[X_V1]
            record[i, 2] = state[X_VC]
            record[i, 3] = state[X_CYCLES] + state[X_PHASE]


@njit(cache=True)
def idle(state, active, pins, duration, scalars, voltage_tables, pump_tables, modulation_table, period, excess,
         phases):
    """Bias off for a long time: only leakage and the preset move C1, in steps of at most 1 mV."""
    apply_pins(state, active, pins, scalars, pump_tables, excess, phases)
    apply_falling(active, pins)
    set_gate(state, active, pins[P_COUNT_ENABLE])
    k = np.empty(COEFFICIENTS)
    left = duration
    while left > 0.0:
        coefficients(state, active, scalars, voltage_tables, pump_tables, modulation_table, period, k)
        rate = abs(k[K_P1])
        if k[K_KAPPA] > 0.0:
            rate = max(rate, abs(k[K_PE]) * k[K_KAPPA])
        step = left
        if rate > 0.0 and 1e-3 / rate < step:
            step = 1e-3 / rate
        advance(state, k, step)
        left -= step
    state[X_HELD] = state[X_V1]
