// Behavioural view of the Kasplen LNA at one corner, fitted by the model bench.
`include "constants.vams"
`include "disciplines.vams"

module kasplen(rfin, rfout, pd, vdd, vss);
    inout rfin, rfout, pd, vdd, vss;
    electrical rfin, rfout, pd, vdd, vss;
    electrical pole1_node, pole2_node, noise_node, cube_node, square_node, lag_node;

    // INPUT
    parameter real rin = 50 from (0:inf);          // ohm
    parameter real cin = 0.3e-12 from [0:inf);      // F
    parameter real vin_dc = 0.64;                   // self-bias of RFIN

    // GAIN
    // gain is the small-signal gain at the code that the fit was made at, with two real poles
    parameter real gain = -4.5;
    parameter real pole1 = 10e9 from (0:inf);       // Hz
    parameter real pole2 = 20e9 from (0:inf);       // Hz
    // third order: v - k3 v^3 - k3d (v^3 through one pole at pole3), at the input
    parameter real k3 = 0;                          // 1/V^2
    parameter real k3d = 0;                         // 1/V^2
    parameter real pole3 = 2e9 from (0:inf);        // Hz
    // second order: v + k2 (v^2 through one pole at square_pole) + k2d u^2, with u the input
    // through one pole at lag_pole
    parameter real k2 = 0;                          // 1/V
    parameter real k2d = 0;                         // 1/V
    parameter real square_pole = 10e9 from (0:inf); // Hz
    parameter real lag_pole = 5e9 from (0:inf);     // Hz
    parameter real vout_dc = 0.42;

    // TRIM
    // code_db holds the 27 C, 1.2 V gain of each code less that of fit_code
    parameter integer code = 4 from [0:7];
    parameter integer fit_code = 4 from [0:7];
    parameter real code0_db = 0;
    parameter real code1_db = 0;
    parameter real code2_db = 0;
    parameter real code3_db = 0;
    parameter real code4_db = 0;
    parameter real code5_db = 0;
    parameter real code6_db = 0;
    parameter real code7_db = 0;

    // NOISE AND SUPPLY
    parameter real en = 1e-9 from [0:inf);          // V/sqrt(Hz) in series with the input
    parameter real in = 1e-12 from [0:inf);         // A/sqrt(Hz) into RFIN
    parameter real idd = 9e-3 from [0:inf);         // A

    // POWER-DOWN
    // PD above half the supply turns the view off. The input then leaks through rin_off, which
    // only keeps the node defined, and the supply draws the measured power-down current.
    parameter real ipd = 20e-9 from [0:inf);        // A
    parameter real rin_off = 1e9 from (0:inf);      // ohm
    parameter real pd_slope = 20e-3 from (0:inf);   // V

    real step_db, vd, drive, on;

    analog begin
        case (code)
            0: step_db = code0_db;
            1: step_db = code1_db;
            2: step_db = code2_db;
            3: step_db = code3_db;
            4: step_db = code4_db;
            5: step_db = code5_db;
            6: step_db = code6_db;
            default: step_db = code7_db;
        endcase
        case (fit_code)
            0: step_db = step_db - code0_db;
            1: step_db = step_db - code1_db;
            2: step_db = step_db - code2_db;
            3: step_db = step_db - code3_db;
            4: step_db = step_db - code4_db;
            5: step_db = step_db - code5_db;
            6: step_db = step_db - code6_db;
            default: step_db = step_db - code7_db;
        endcase

        on = 1 / (1 + exp((V(pd, vss) - V(vdd, vss) / 2) / pd_slope));

        // input admittance and noise current; on goes inside white_noise as a power, because a
        // noise source scaled outside white_noise adds nothing once compiled and run in ngspice
        I(rfin, vss) <+ on * (V(rfin, vss) - vin_dc) / rin + (1 - on) * V(rfin, vss) / rin_off;
        I(rfin, vss) <+ cin * ddt(V(rfin, vss));
        I(rfin, vss) <+ white_noise(on * on * in * in, "input current");

        // noise voltage across one ohm
        I(noise_node, vss) <+ V(noise_node, vss);
        I(noise_node, vss) <+ white_noise(en * en, "input voltage");

        // The circuit's third-order products lag its signal, so part of the cubic passes a
        // pole of its own before it joins the drive.
        vd = V(rfin, vss) - vin_dc + V(noise_node, vss);
        I(cube_node, vss) <+ V(cube_node, vss) - vd * vd * vd;
        I(cube_node, vss) <+ ddt(V(cube_node, vss)) / (`M_TWO_PI * pole3);

        // The circuit's second-order products fall as the tones rise, as if part of the square
        // were taken of a node that lags the input, so that part squares the input after a pole of
        // its own. The rest passes a pole of its own after the square, as the cubic does.
        I(lag_node, vss) <+ V(lag_node, vss) - vd;
        I(lag_node, vss) <+ ddt(V(lag_node, vss)) / (`M_TWO_PI * lag_pole);
        I(square_node, vss) <+ V(square_node, vss) - vd * vd;
        I(square_node, vss) <+ ddt(V(square_node, vss)) / (`M_TWO_PI * square_pole);

        // drive, then the two poles as unit RC sections
        drive = on * gain * pow(10, step_db / 20) * (vd - k3 * vd * vd * vd - k3d * V(cube_node, vss)
                + k2 * V(square_node, vss) + k2d * V(lag_node, vss) * V(lag_node, vss));
        I(pole1_node, vss) <+ V(pole1_node, vss) - drive;
        I(pole1_node, vss) <+ ddt(V(pole1_node, vss)) / (`M_TWO_PI * pole1);
        I(pole2_node, vss) <+ V(pole2_node, vss) - V(pole1_node, vss);
        I(pole2_node, vss) <+ ddt(V(pole2_node, vss)) / (`M_TWO_PI * pole2);

        // output fitted into the mixer load, and the supply current
        V(rfout, vss) <+ on * vout_dc + V(pole2_node, vss);
        I(vdd, vss) <+ on * idd + (1 - on) * ipd;
    end
endmodule
