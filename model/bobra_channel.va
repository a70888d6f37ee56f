// BOBRA channel model

`include "disciplines.vams"
`include "constants.vams"

module bobra_channel(VDD, VDDL, VSS, PIE, EN, RANGE, WAKE);
    inout VDD, VDDL, VSS, PIE, EN, RANGE, WAKE;
    electrical VDD, VDDL, VSS, PIE, EN, RANGE, WAKE;

    // filter node, replica node, trip and stretch states
    // TRIP and STRETCH are states from 0 to 1 held as voltages on internal nodes to ground.
    electrical VF, VR, TRIP, STRETCH;

    // coupling capacitors and the other capacitance on VF and VR
    parameter real coupling = 5.0e-12 from (0:inf);          // F, Cc from PIE to VF and from VSS to VR
    parameter real filter_ground = 0.5e-12 from [0:inf);     // F, VF to VSS
    parameter real filter_supply = 0.2e-12 from [0:inf);     // F, VF to VDD
    parameter real replica_ground = 0.3e-12 from [0:inf);    // F, VR to VSS
    parameter real replica_supply = 0.2e-12 from [0:inf);    // F, VR to VDD

    // diode cells
    parameter real unit_current = 5.5e-12 from (0:inf);      // A, sink current of one cell
    parameter real slope_factor = 1.4 from (0:inf);          // subthreshold slope factor n of a diode
    parameter real rest_drop = 0.29 from (0:inf);            // V, VDD - VF where a diode carries one unit
    parameter real cells_low = 1 from (0:inf);               // cells on VF on the low range
    parameter real cells_high = 10 from (0:inf);             // cells on VF on the high range
    parameter real diode_ceiling = 1e-6 from (0:inf);        // A, strong-inversion limit of the diodes

    // trip stage
    parameter real ratio = 10 from (1:inf);                  // K, replica over trip device current at the trip
    parameter real hysteresis = 2 from (1:inf);              // trip device current over the load at the release
    // A wider trip edge lets the set rate act short of the trip and lowers the threshold.
    parameter real trip_width = 0.002 from (0:inf);          // edge of the trip, in ln units of the ratio
    parameter real stage_time = 1e-6 from (0:inf);           // s, response of the trip stage

    // wake stretch
    parameter real stretch_time = 20e-3 from (0:inf);        // s, WAKE high after the stage releases
    parameter real charge_time = 1e-6 from (0:inf);          // s, stretch state charging while tripped

    // supply and logic interface
    parameter real bias_current = 40e-9 from [0:inf);        // A, armed supply current besides the selected cells
    parameter real powerdown_current = 5e-12 from [0:inf);   // A, supply current in power-down
    parameter real park_conductance = 1e-7 from (0:inf);     // S, VF and VR to VSS in power-down
    parameter real logic_width = 0.03 from (0:inf);          // V, input transition width
    parameter real output_resistance = 2e3 from (0:inf);     // ohm, WAKE driver
    parameter real state_conductance = 1e-9 from (0:inf);    // S, scale of the internal state equations

    real thermal, enable, high, cells;
    real diode_filter, diode_replica, sink_filter, sink_replica;
    real margin, set_rate, clear_rate, wake;

    analog begin
        thermal = $vt;

        // enable and range from the 1.2 V inputs
        enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDDL, VSS)) / logic_width));
        high = 0.5 * (1 + tanh((V(RANGE, VSS) - 0.5 * V(VDDL, VSS)) / logic_width));
        cells = cells_low + high * (cells_high - cells_low);

        // diode law, one unit at the rest drop
        diode_filter = cells * unit_current
            * limexp((V(VDD, VF) - rest_drop) / (slope_factor * thermal));
        diode_replica = cells * unit_current
            * limexp((V(VDD, VR) - rest_drop) / (slope_factor * thermal));
        diode_filter = enable * diode_filter / (1 + diode_filter / diode_ceiling);
        diode_replica = enable * diode_replica / (1 + diode_replica / diode_ceiling);

        // sinks of the selected cells
        sink_filter = enable * cells * unit_current * (1 - limexp(-V(VF, VSS) / thermal));
        sink_replica = enable * cells * unit_current * (1 - limexp(-V(VR, VSS) / thermal));

        // VF node
        I(PIE, VF) <+ ddt(coupling * V(PIE, VF));
        I(VF, VSS) <+ ddt(filter_ground * V(VF, VSS));
        I(VF, VDD) <+ ddt(filter_supply * V(VF, VDD));
        I(VDD, VF) <+ diode_filter;
        I(VF, VSS) <+ sink_filter;
        I(VF, VSS) <+ (1 - enable) * park_conductance * V(VF, VSS);

        // VR node
        I(VR, VSS) <+ ddt((coupling + replica_ground) * V(VR, VSS));
        I(VR, VDD) <+ ddt(replica_supply * V(VR, VDD));
        I(VDD, VR) <+ diode_replica;
        I(VR, VSS) <+ sink_replica;
        I(VR, VSS) <+ (1 - enable) * park_conductance * V(VR, VSS);

        // trip device current over the load, in ln units
        // The trip device carries exp(-(VF - VR) / (n UT)) of the replica current, and the load is
        // the replica current over K. The stage sets while the trip device carries less than the
        // load and clears once it carries the hysteresis factor times the load. Between the two the
        // rates vanish and TRIP holds its state, so the latch has no loop that can stall a step.
        margin = ln(ratio) - V(VF, VR) / (slope_factor * thermal);
        set_rate = enable * 0.5 * (1 - tanh(margin / trip_width));
        clear_rate = 0.5 * (1 + tanh((margin - ln(hysteresis)) / trip_width)) + (1 - enable);
        I(TRIP) <+ state_conductance * (clear_rate * V(TRIP) - set_rate * (1 - V(TRIP)));
        I(TRIP) <+ ddt(state_conductance * stage_time * V(TRIP));

        // stretch state, charged while tripped, discharged over the stretch
        // It decays as exp(-t / tau) and WAKE falls at half, so tau is the stretch time over ln 2.
        I(STRETCH) <+ state_conductance * V(TRIP) * (V(STRETCH) - 1) * stretch_time / (charge_time * ln(2));
        I(STRETCH) <+ state_conductance * V(STRETCH) * (1 + (1 - enable) * stretch_time / charge_time);
        I(STRETCH) <+ ddt(state_conductance * stretch_time / ln(2) * V(STRETCH));

        // WAKE on the 1.2 V rail
        wake = enable * 0.5 * (1 + tanh((V(STRETCH) - 0.5) / 0.02));
        I(VDDL, WAKE) <+ wake * V(VDDL, WAKE) / output_resistance;
        I(WAKE, VSS) <+ (1 - wake) * V(WAKE, VSS) / output_resistance;

        // supply current besides the diode cells
        // The tanh term takes the bias away as the supply falls to zero.
        I(VDD, VSS) <+ (enable * bias_current + (1 - enable) * powerdown_current)
            * tanh(V(VDD, VSS) / 0.1);
    end
endmodule
