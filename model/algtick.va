`include "disciplines.vams"
`include "constants.vams"

// ln(1 + e^x) without overflow
`define softplus(x) ((x) > 30 ? (x) : ln(1 + exp(x)))

// crystal amplifier: M1 as an EKV transistor from weak inversion into triode, C1 and C2,
// and the gate-bias servo that steers a fixed tail into xi while xi sits below xo
module pierce_amp_model(xi, xo, vss);
    inout xi, xo, vss;
    electrical xi, xo, vss;

    parameter real specific_current = 100n from (0:inf);
    parameter real threshold = 0.45;
    parameter real slope = 1.3 from (1:inf);
    parameter real dibl = 0.0 from [0:1);
    parameter real c1 = 10p from (0:inf);
    parameter real c2 = 19p from (0:inf);
    parameter real servo_tail = 2n from [0:inf);
    parameter real servo_sink = 1n from [0:inf);
    parameter real servo_slope = 1.3 from (0:inf);
    parameter real servo_offset = 0.0;

    real ut, pinch, forward, reverse, drain, steer;

    analog begin
        ut = $vt;

        // pinch-off voltage, then the forward and reverse currents in units of the specific current
        pinch = (V(xi, vss) - threshold + dibl * V(xo, vss)) / slope;
        forward = pow(`softplus(pinch / (2 * ut)), 2);
        reverse = pow(`softplus((pinch - V(xo, vss)) / (2 * ut)), 2);
        drain = specific_current * (forward - reverse);
        I(xo, vss) <+ drain;

        I(xi, vss) <+ ddt(c1 * V(xi, vss));
        I(xo, vss) <+ ddt(c2 * V(xo, vss));

        // servo
        steer = servo_tail / (1 + limexp((V(xi, xo) - servo_offset) / (servo_slope * ut)));
        I(xi, vss) <+ servo_sink - steer;
    end
endmodule

// amplitude regulator: MA and K units of MB in weak inversion, MB's source on RB,
// MA's gate biased from ia through R1 and fed from xi through Cc, Cf on ia;
// MB's branch current is drawn from bp
module regulator_model(xi, ia, bp, vss);
    inout xi, ia, bp, vss;
    electrical xi, ia, bp, vss;
    electrical ga, sb;

    parameter real unit_current = 1f from (0:inf);
    parameter real slope = 1.4 from (1:inf);
    parameter real unit_count = 8 from (1:inf);
    parameter real rb = 1.1M from (0:inf);
    parameter real r1 = 12M from (0:inf);
    parameter real cc = 1.7p from (0:inf);
    parameter real cga = 0.2p from [0:inf);
    parameter real cf = 30p from (0:inf);

    real ut, ma, mb;

    analog begin
        ut = $vt;

        // MA, drain and gate bias on ia
        ma = unit_current * limexp(V(ga, vss) / (slope * ut)) * (1 - limexp(-V(ia, vss) / ut));
        I(ia, vss) <+ ma;

        // MB, gate on ia, source on RB; the cascode keeps its drain far above 4 UT
        mb = unit_count * unit_current * limexp(V(ia, vss) / (slope * ut))
             * (limexp(-V(sb, vss) / ut) - limexp(-V(bp, vss) / ut));
        I(bp, sb) <+ mb;
        I(sb, vss) <+ V(sb, vss) / rb;

        I(ga, ia) <+ V(ga, ia) / r1;
        I(xi, ga) <+ ddt(cc * V(xi, ga));
        I(ga, vss) <+ ddt(cga * V(ga, vss));
        I(ia, vss) <+ ddt(cf * V(ia, vss));
    end
endmodule

// core mirror: PB's current is what bp carries plus the start-up sink, returned 1:1 to ia
// and N:1 to xo; the output falls off as the stack of PO and PC runs out of voltage
module core_mirror_model(vdd, bp, ia, xo, vss);
    inout vdd, bp, ia, xo, vss;
    electrical vdd, bp, ia, xo, vss;

    parameter real ratio = 8 from (0:inf);
    parameter real return_ratio = 1 from (0:inf);
    parameter real start = 0.5n from [0:inf);
    parameter real compliance = 0.1 from (0:inf);
    parameter real diode = 0.6 from (0:inf);
    parameter real sense = 1M from (0:inf);

    real ut, diode_current;

    analog begin
        ut = $vt;

        // PB's diode: bp rests a diode drop below vdd, and the drop above it reads the current
        I(vdd, bp) <+ (V(vdd, bp) - diode) / sense;
        diode_current = (V(vdd, bp) - diode) / sense + start;

        I(vdd, ia) <+ return_ratio * diode_current * (1 - limexp(-V(vdd, ia) / ut));
        I(vdd, xo) <+ ratio * diode_current * (1 - limexp(-V(vdd, xo) / compliance));
    end
endmodule

// squarer: a comparator state with hysteresis and a first-order delay, high while xi sits
// above xo, as the transistors' clk_sq, driving clk_sq to vdd or vss through its output resistance
module squarer_model(vdd, xi, xo, clk_sq, vss);
    inout vdd, xi, xo, clk_sq, vss;
    electrical vdd, xi, xo, clk_sq, vss;
    electrical state;

    parameter real hysteresis = 20m from (0:inf);
    parameter real offset = 0.0;
    parameter real width = 1m from (0:inf);
    parameter real delay = 1u from (0:inf);
    parameter real output_resistance = 10k from (0:inf);
    parameter real scale = 1u from (0:inf);

    real drive, level;

    analog begin
        // delay dy/dt = tanh((xi - xo - offset + hysteresis y) / width) - y
        drive = tanh((V(xi, xo) - offset + hysteresis * V(state, vss)) / width);
        I(state, vss) <+ scale * (V(state, vss) - drive);
        I(state, vss) <+ ddt(scale * delay * V(state, vss));

        level = V(vss) + V(vdd, vss) * (1 + V(state, vss)) / 2;
        I(clk_sq, vss) <+ (V(clk_sq) - level) / output_resistance;
    end
endmodule
