// bolsterclamp: behavioural rail clamp, continuous in time for OpenVAF
`include "constants.vams"
`include "disciplines.vams"

module bolsterclamp(VDDIO, VSS, KICK, SENSE, VCCD);
    inout VDDIO, VSS, KICK, SENSE, VCCD;
    electrical VDDIO, VSS, KICK, SENSE, VCCD;

    // internal states, each a node whose voltage is the state
    electrical lag;     // detector node, follows the rail through R1 C1
    electrical ks;      // kick after its start delay
    electrical kd;      // kick after the one-shot's delay
    electrical ont;     // on-time state, 1 set, decays to 0
    electrical gate;    // clamp gate drive, 0 off to 1 on

    // clamp stack, fitted from the driven-gate clamp_stack run at two currents
    parameter real v0 = 2.0 from (0:inf);              // V, knee of V = v0 + r_on I
    parameter real r_on = 1.0 from (0:inf);            // Ohm, slope of the same line
    parameter real v_soft = 0.05 from (0:inf);         // V, rounding of the knee

    // rise detector, from the detector's R1 and C1 and its inverter's trip
    parameter real tau_detect = 30e-9 from (0:inf);    // s, R1 C1
    parameter real v_trip = 0.9 from (0:inf);          // V, rail above DET that fires INV1

    // on-time, fitted from the ontime run
    parameter real tau_set = 1e-9 from (0:inf);        // s, set switch emptying C2
    parameter real tau_on = 2.4e-6 from (0:inf);       // s, decay of the set state, R2 C2 in effect
    // turn-on delay, fitted from the fast unpowered edge on the trigger core
    parameter real tau_gate = 1e-9 from (0:inf);       // s, gate drivers and gate bus

    // kick path, fitted from the kick run
    parameter real tau_kick_delay = 10e-9 from (0:inf);  // s, up-shifter and injection switch
    parameter real tau_kick_width = 100e-9 from (0:inf); // s, injection one-shot

    // leakage, from the static run
    parameter real r_leak = 3e6 from (0:inf);          // Ohm, rail over its idle current

    // test port
    parameter real r_sense = 1e3 from (0:inf);         // Ohm, TRIG_SENSE output
    parameter real v_sharp = 0.02 from (0:inf);        // V, width of the logic thresholds

    real rail, fire, kick_in, inject, set, on, drive, clamp;

    // smooth 0 to 1 step around zero
    analog function real step;
        input x, width;
        real x, width;
        begin
            step = 0.5 * (1.0 + tanh(x / width));
        end
    endfunction

    // smooth max(x, 0)
    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 0)
                softplus = x + width * ln(1.0 + exp(-x / width));
            else
                softplus = width * ln(1.0 + exp(x / width));
        end
    endfunction

    analog begin
        rail = V(VDDIO, VSS);

        // detector: high-pass of the rail against the trip
        I(lag, VSS) <+ V(lag, VSS) - rail + tau_detect * ddt(V(lag, VSS));
        fire = step(rail - V(lag, VSS) - v_trip, v_sharp);

        // kick: logic level on VCCD, start delay, then a one-shot
        kick_in = step(V(KICK, VSS) - 0.5 * V(VCCD, VSS), v_sharp) * step(V(VCCD, VSS) - 1.0, v_sharp);
        I(ks, VSS) <+ V(ks, VSS) - kick_in + tau_kick_delay * ddt(V(ks, VSS));
        I(kd, VSS) <+ V(kd, VSS) - V(ks, VSS) + tau_kick_width * ddt(V(kd, VSS));
        inject = step(V(ks, VSS) - 0.5, v_sharp) * step(0.5 - V(kd, VSS), v_sharp);

        // on-time: set by the detector or the kick, decays with tau_on
        set = fire + inject - fire * inject;
        I(ont, VSS) <+ ddt(V(ont, VSS)) - set * (1.0 - V(ont, VSS)) / tau_set + V(ont, VSS) / tau_on;
        on = step(V(ont, VSS) - 0.5, v_sharp);

        // gate drive: the clamp turns on as the delay node passes half way, a delay of
        // tau_gate ln 2, and the drive then rises in about 0.4 tau_gate
        I(gate, VSS) <+ V(gate, VSS) - on + tau_gate * ddt(V(gate, VSS));
        drive = step(V(gate, VSS) - 0.5, 0.1);

        // clamp: two stacked devices as one knee and slope, and the leakage
        clamp = drive * softplus(rail - v0, v_soft) / r_on;
        I(VDDIO, VSS) <+ clamp + rail / r_leak;

        // test port: TRIG_SENSE follows the gate drive in the VCCD domain
        I(SENSE, VSS) <+ (V(SENSE, VSS) - drive * V(VCCD, VSS)) / r_sense;
    end
endmodule
