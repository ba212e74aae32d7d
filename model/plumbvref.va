// Behavioural model of the plumbvref bandgap macro, continuous in time so that OpenVAF compiles it correctly.
`include "disciplines.vams"
`include "constants.vams"

module plumbvref(VDD, VSS, EN, VREF, READY);
    inout VDD, VSS, EN, VREF, READY;
    electrical VDD, VSS, EN, VREF, READY;
    electrical wake, supply, flag;

    // CORE, FITTED AT EACH CORNER
    parameter real vbe_cold = 0.72;            // Vbe of Q1 at t_cold, V
    parameter real vbe_room = 0.64;            // at t_room
    parameter real vbe_hot = 0.55;             // at t_hot
    parameter real t_cold = -20.0;             // C
    parameter real t_room = 27.0;
    parameter real t_hot = 85.0;
    parameter real ptat_room = 0.33;           // PTAT term of VREF at t_room, V
    parameter real ptat_slope = 1.1e-3;        // V/K
    parameter real bridge = 0.52 from (0:1);   // 2 R1 / (2 R1 + R2)
    parameter real r_out = 550e3 from (0:inf); // source resistance at VREF, ohm
    parameter real tau_wake = 2e-6 from (0:inf);
    parameter real offset = 0.0;               // VREF shift of one mismatch sample, V

    // SUPPLY, FITTED AT EACH CORNER
    parameter real v_nominal = 1.2;
    parameter real line = 3.3e-3;              // VREF change per volt of VDD at DC, V/V
    parameter real supply_high = 0.17;         // unloaded VREF change per volt of VDD above the loop's reach, V/V
    parameter real tau_supply = 2.5e-6 from (0:inf); // pole of the supply transfer, s
    parameter real v_headroom = 0.36;          // VDD - VREF at the edge of regulation
    parameter real idd = 20e-6;
    parameter real ipd = 2e-9;

    // READY BLOCK
    // The model bench fits these to the macro's wake-up, except the window, which is the ready block's.
    parameter real ready_window = 6e-3 from (0:1);       // half-width of the window on VREF, share of the replica
    parameter real ready_filter = 1.4e-6 from (0:inf);   // from the window met to READY's rise, s
    parameter real ready_started = 0.5 from (0:1);       // share of the final value at the start-up's hand-off
    parameter real overdrive = 1.0 from [0:inf);         // replica's push above the core's value per volt of VREF's lag

    // SHAPES
    parameter real v_knee = 0.01;              // width of the headroom knee, V
    parameter real en_width = 0.02;            // of the enable threshold, share of VDD
    parameter real ready_width = 2e-4;         // of the window's edges, V
    parameter real tau_fall = 5e-9;            // READY's fall
    parameter real c_state = 1e-12;
    parameter real r_ready = 1e3;

    real celsius, vdd, vbe, ptat, regulated, limited, target, enable, internal;
    real replica, error, inside, headroom, started, window, tau_flag;

    analog begin
        celsius = $temperature - `P_CELSIUS0;
        vdd = V(VDD, VSS);

        // VBE THROUGH ITS THREE POINTS
        vbe = vbe_cold * (celsius - t_room) * (celsius - t_hot) / ((t_cold - t_room) * (t_cold - t_hot))
            + vbe_room * (celsius - t_cold) * (celsius - t_hot) / ((t_room - t_cold) * (t_room - t_hot))
            + vbe_hot * (celsius - t_cold) * (celsius - t_room) / ((t_hot - t_cold) * (t_hot - t_room));

        // SUPPLY TRANSFER
        // line at DC, supply_high above 1 / tau_supply: the state follows VDD through the pole, so
        // VDD - V(supply) is the supply's high-passed part.
        I(supply) <+ ddt(c_state * V(supply)) + (V(supply) - vdd) * c_state / tau_supply;

        // BRIDGE OF THE VBE AND PTAT TERMS
        ptat = ptat_room + ptat_slope * (celsius - t_room);
        regulated = bridge * vbe + ptat + offset + line * (vdd - v_nominal)
                  + (supply_high - line) * (vdd - V(supply));

        // Below the regulating supply VREF follows VDD less the headroom, and never goes below VSS.
        limited = regulated - v_knee * ln(1 + exp((regulated - vdd + v_headroom) / v_knee));
        target = v_knee * ln(1 + exp(limited / v_knee));

        // ENABLE
        enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / (en_width * vdd + 1e-3)));
        I(VDD, VSS) <+ enable * idd + (1 - enable) * ipd;

        // WAKE-UP
        // The wake state is the share of the regulated value that the core has reached. It follows
        // enable and the headroom through tau_wake, and the supply transfer bypasses it.
        I(wake) <+ ddt(c_state * V(wake)) + (V(wake) - enable * target / max(regulated, 1e-3)) * c_state / tau_wake;
        internal = V(wake) * regulated;

        // OVERDRIVE AND OUTPUT POLE
        // While VREF lags, the loop pushes the core current and the replica above the core's value. The
        // output leg's resistance is r_out (1 + overdrive), so VREF still settles through r_out times the load.
        replica = internal + overdrive * (internal - V(VREF, VSS));
        I(VREF, VSS) <+ (V(VREF, VSS) - replica) / (r_out * (1 + overdrive));

        // READY
        // VREF against the replica, two-sided, with the headroom knee and the hand-off. The flag rises
        // through ready_filter / ln 2, so READY follows the window by ready_filter, and falls within tau_fall.
        error = abs(V(VREF, VSS) - replica);
        inside = 0.5 * (1 + tanh((ready_window * replica - error) / ready_width));
        headroom = 0.5 * (1 + tanh((ready_window * regulated - (regulated - limited)) / ready_width));
        started = 0.5 * (1 + tanh((V(wake) - ready_started) / 0.02));
        window = enable * inside * headroom * started;
        tau_flag = tau_fall + (ready_filter / ln(2) - tau_fall) * 0.5 * (1 + tanh((window - V(flag)) / 0.05));
        I(flag) <+ ddt(c_state * V(flag)) + (V(flag) - window) * c_state / tau_flag;
        I(READY, VSS) <+ (V(READY, VSS) - vdd * 0.5 * (1 + tanh((V(flag) - 0.5) / 0.02))) / r_ready;
    end
endmodule
