`include "constants.vams"
`include "disciplines.vams"

// The logistic written with tanh, which cannot overflow for a narrow width
`define LOGISTIC(v, centre, width) (0.5 * (1.0 + tanh(((v) - (centre)) / (2.0 * (width)))))
`define BLEND(off, on, fraction) ((off) + ((on) - (off)) * (fraction))
`define ADMITTANCE(a, b, g, c) I(a, b) <+ (g) * V(a, b) + ddt((c) * V(a, b))
`define CELL(a, b, g_off, g_on, c_off, c_on, fraction) `ADMITTANCE(a, b, `BLEND(g_off, g_on, fraction), `BLEND(c_off, c_on, fraction))
`define LINE(branch, l) V(branch) <+ (l) * ddt(I(branch)) + 2.0 * `M_PI * f_q * (l) / q * I(branch)

// The buffer pair's two inverting stages switch sharply, so its logistic has
// a fixed width of 20 mV.
`define BUFFER_WIDTH 0.02

module urbswt_ladder(ant, tx, rx, txrx, trim0, trim1, trim2, vdd, vss);
    inout ant, tx, rx, txrx, trim0, trim1, trim2, vdd, vss;
    electrical ant, tx, rx, txrx, trim0, trim1, trim2, vdd, vss;
    electrical j, t1, t2, r1, r2, ctx, crx;

    branch (ant, j) line_ant;
    branch (t1, t2) line_tx1;
    branch (t2, tx) line_tx2;
    branch (r1, r2) line_rx1;
    branch (r2, rx) line_rx2;

    // DEFAULTS
    // Design values at tt and 2.4 GHz, as the model bench measures them on
    // the whole extracted core with its junctions. They put 595 fF at J in
    // transmit at code 4, against 593 fF from the jnode bench.
    parameter real l_ant           = 0.75e-9  from (0:inf);
    parameter real l_tx1           = 1.5e-9   from (0:inf);
    parameter real l_tx2           = 0.75e-9  from (0:inf);
    parameter real l_rx1           = 1.5e-9   from (0:inf);
    parameter real l_rx2           = 0.75e-9  from (0:inf);
    parameter real q               = 12       from (0:inf);
    parameter real f_q             = 5e9      from (0:inf);

    // The wiring resistance at both ends of an on series cell can give its pi
    // equivalent a negative capacitance (about -1 fF for S_rx at ss_cold on
    // an earlier core), so the two on capacitances carry no bound. The off
    // cell's pi equivalent has a negative conductance on the whole extracted
    // core (-5.5 to -10.5 uS over the corners), which the loads at its ends
    // outweigh, so the two off conductances carry no bound either.
    parameter real g_series_tx_on  = 0.0950   from [0:inf);
    parameter real c_series_tx_on  = 31.1e-15;
    parameter real g_series_tx_off = -8.06e-6;
    parameter real c_series_tx_off = 68.1e-15 from [0:inf);
    parameter real g_series_rx_on  = 0.0962   from [0:inf);
    parameter real c_series_rx_on  = 29.5e-15;
    parameter real g_series_rx_off = -8.19e-6;
    parameter real c_series_rx_off = 68.1e-15 from [0:inf);

    // J carries a base load with every cell off and a step for each line
    // that is high. A step is the difference of two measured loads of J,
    // which nothing holds positive, so the steps carry no bound.
    parameter real g_j_off         = 82.9e-6  from [0:inf);
    parameter real c_j_off         = 306e-15  from [0:inf);
    parameter real g_j_tx_step     = 16.5e-6;
    parameter real c_j_tx_step     = 14.6e-15;
    parameter real g_j_rx_step     = 13.9e-6;
    parameter real c_j_rx_step     = 8.7e-15;

    parameter real g_t1_on         = 50.1e-6  from [0:inf);
    parameter real c_t1_on         = 96.1e-15 from [0:inf);
    parameter real g_t1_off        = 33.1e-6  from [0:inf);
    parameter real c_t1_off        = 82.2e-15 from [0:inf);
    parameter real g_t2_on         = 0.102    from [0:inf);
    parameter real c_t2_on         = 490e-15  from [0:inf);
    parameter real g_t2_off        = 31.3e-6  from [0:inf);
    parameter real c_t2_off        = 520e-15  from [0:inf);

    parameter real g_r1_on         = 48.6e-6  from [0:inf);
    parameter real c_r1_on         = 94.6e-15 from [0:inf);
    parameter real g_r1_off        = 33.2e-6  from [0:inf);
    parameter real c_r1_off        = 81.7e-15 from [0:inf);
    parameter real g_r2_on         = 0.0961   from [0:inf);
    parameter real c_r2_on         = 488e-15  from [0:inf);
    parameter real g_r2_off        = 31.7e-6  from [0:inf);
    parameter real c_r2_off        = 520e-15  from [0:inf);

    parameter real g_wire_j        = 0.0      from [0:inf);
    parameter real c_wire_j        = 5e-15    from [0:inf);
    parameter real c_wire_t1       = 5e-15    from [0:inf);
    parameter real c_wire_t2       = 5e-15    from [0:inf);
    parameter real c_wire_r1       = 5e-15    from [0:inf);
    parameter real c_wire_r2       = 5e-15    from [0:inf);

    parameter real g_trim0         = 40.6e-6  from [0:inf);
    parameter real c_trim0         = 22.0e-15 from [0:inf);
    parameter real g_trim1         = 85.9e-6  from [0:inf);
    parameter real c_trim1         = 53.3e-15 from [0:inf);
    parameter real g_trim2         = 159e-6   from [0:inf);
    parameter real c_trim2         = 105e-15  from [0:inf);

    // v_on at half the nominal supply with a narrow width turns a cell fully
    // on or off at every corner's supply.
    parameter real v_on            = 0.9;
    parameter real v_width         = 0.05     from (0:inf);
    parameter real tau_gate        = 60e-9    from (0:inf);

    real supply, transmit, on_ctx, on_crx, on_trim0, on_trim1, on_trim2;

    analog begin
        // BUFFER PAIR
        // Each control net is a first-order lag towards its target, written as
        // the current balance of an internal node with a unit conductance.
        supply = V(vdd, vss);
        transmit = `LOGISTIC(V(txrx, vss), supply / 2.0, `BUFFER_WIDTH);
        I(ctx, vss) <+ V(ctx, vss) - supply * transmit + tau_gate * ddt(V(ctx, vss));
        I(crx, vss) <+ V(crx, vss) - supply * (1.0 - transmit) + tau_gate * ddt(V(crx, vss));

        // ON FRACTIONS
        on_ctx = `LOGISTIC(V(ctx, vss), v_on, v_width);
        on_crx = `LOGISTIC(V(crx, vss), v_on, v_width);
        on_trim0 = `LOGISTIC(V(trim0, vss), v_on, v_width);
        on_trim1 = `LOGISTIC(V(trim1, vss), v_on, v_width);
        on_trim2 = `LOGISTIC(V(trim2, vss), v_on, v_width);

        // LINE
        `LINE(line_ant, l_ant);
        `LINE(line_tx1, l_tx1);
        `LINE(line_tx2, l_tx2);
        `LINE(line_rx1, l_rx1);
        `LINE(line_rx2, l_rx2);

        // J
        `ADMITTANCE(j, vss, g_j_off, c_j_off);
        `CELL(j, vss, 0.0, g_j_tx_step, 0.0, c_j_tx_step, on_ctx);
        `CELL(j, vss, 0.0, g_j_rx_step, 0.0, c_j_rx_step, on_crx);

        // TRANSMIT CORE
        `CELL(j, t1, g_series_tx_off, g_series_tx_on, c_series_tx_off, c_series_tx_on, on_ctx);
        `CELL(t1, vss, g_t1_off, g_t1_on, c_t1_off, c_t1_on, on_ctx);
        `CELL(t2, vss, g_t2_off, g_t2_on, c_t2_off, c_t2_on, on_crx);

        // TRIM BANK
        `CELL(j, vss, 0.0, g_trim0, 0.0, c_trim0, on_trim0);
        `CELL(j, vss, 0.0, g_trim1, 0.0, c_trim1, on_trim1);
        `CELL(j, vss, 0.0, g_trim2, 0.0, c_trim2, on_trim2);

        // RECEIVE ARM
        `CELL(j, r1, g_series_rx_off, g_series_rx_on, c_series_rx_off, c_series_rx_on, on_crx);
        `CELL(r1, vss, g_r1_off, g_r1_on, c_r1_off, c_r1_on, on_crx);
        `CELL(r2, vss, g_r2_off, g_r2_on, c_r2_off, c_r2_on, on_ctx);

        // TOP LEVEL
        `ADMITTANCE(j, vss, g_wire_j, c_wire_j);
        `ADMITTANCE(t1, vss, 0.0, c_wire_t1);
        `ADMITTANCE(t2, vss, 0.0, c_wire_t2);
        `ADMITTANCE(r1, vss, 0.0, c_wire_r1);
        `ADMITTANCE(r2, vss, 0.0, c_wire_r2);
    end
endmodule
