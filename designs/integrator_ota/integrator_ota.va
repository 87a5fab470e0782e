// integrator_ota behavioural model

`include "constants.vams"
`include "disciplines.vams"

module integrator_ota_va(vinp, vinn, vout, vcm, ibias, vdd, vss);
    inout vinp, vinn, vout, vcm, ibias, vdd, vss;
    electrical vinp, vinn, vout, vcm, ibias, vdd, vss;
    electrical lag, stage;

    // amplifier
    parameter real gain_db = 64 from (0:inf);
    parameter real pole1 = 18e3 from (0:inf);
    parameter real pole2 = 120e6 from (0:inf);
    parameter real slew_rise = 18e6 from (0:inf);
    parameter real slew_fall = 22e6 from (0:inf);
    parameter real vos = 0;
    parameter real cin = 0.2e-12 from [0:inf);
    parameter real headroom_low = 0.1 from [0:inf);
    parameter real headroom_high = 0.15 from [0:inf);
    parameter real rout = 1 from (0:inf);

    // pins and supply
    parameter real vcm_level = 0.55;
    parameter real rcm = 12e3 from (0:inf);
    parameter real idd = 130e-6 from [0:inf);
    parameter real vbias = 0.6 from [0:inf);
    parameter real rbias = 40e3 from (0:inf);

    // The integrating node's capacitance is arbitrary: the gain, the poles and the
    // slew rates alone set what is seen at the pins.
    localparam real cstage = 1e-12;
    localparam real knee = 0.01;
    localparam real gclamp = 0.01;
    localparam real ismooth = 1e-9;

    real a0, gm, rstage, tlag, drive, limit, current, vhigh, vlow, over, under;
    real vtarget, iout, icm;

    analog function real knee_quadratic;
        input x, width;
        real x, width;
        begin
            if (x <= 0)
                knee_quadratic = 0;
            else if (x < width)
                knee_quadratic = x * x / (2 * width);
            else
                knee_quadratic = x - width / 2;
        end
    endfunction

    analog function real positive;
        input x, width;
        real x, width;
        begin
            positive = (x + sqrt(x * x + width * width)) / 2;
        end
    endfunction

    analog begin
        a0 = pow(10, gain_db / 20);
        gm = `M_TWO_PI * a0 * pole1 * cstage;
        rstage = a0 / gm;
        tlag = 1 / (`M_TWO_PI * pole2);

        // input capacitance
        I(vinp, vss) <+ ddt(cin * V(vinp, vss));
        I(vinn, vss) <+ ddt(cin * V(vinn, vss));

        // excess phase: a pole and a right-half-plane zero at pole2, flat in magnitude
        I(lag, vss) <+ V(lag, vss) - (V(vinp, vinn) + vos);
        I(lag, vss) <+ ddt(tlag * V(lag, vss));
        drive = 2 * V(lag, vss) - (V(vinp, vinn) + vos);

        // input stage: a transconductance limited to the slew current of each direction
        limit = (drive >= 0 ? slew_rise : slew_fall) * cstage;
        current = gm * drive / pow(1 + pow(abs(gm * drive) / limit, 8), 0.125);

        // dominant pole, returned to the model's own vcm level so the offset is vos alone
        I(stage, vss) <+ -current;
        I(stage, vss) <+ (V(stage, vss) - vcm_level) / rstage;
        I(stage, vss) <+ ddt(cstage * V(stage, vss));

        // output range
        vhigh = V(vdd, vss) - headroom_high;
        vlow = headroom_low;
        over = knee_quadratic(V(stage, vss) - vhigh, knee);
        under = knee_quadratic(vlow - V(stage, vss), knee);
        I(stage, vss) <+ gclamp * (over - under);

        // output stage, sourcing from vdd and sinking into vss
        vtarget = V(stage, vss);
        iout = (vtarget - V(vout, vss)) / rout;
        I(vdd, vout) <+ positive(iout, ismooth);
        I(vout, vss) <+ positive(-iout, ismooth);

        // vcm level behind its resistance, fed from the supplies as the output is
        icm = (vcm_level - V(vcm, vss)) / rcm;
        I(vdd, vcm) <+ positive(icm, ismooth);
        I(vcm, vss) <+ positive(-icm, ismooth);

        // quiescent current, and the bias pin as a load on vdd
        I(vdd, vss) <+ idd;
        I(vdd, ibias) <+ (V(vdd, ibias) - vbias) / rbias;
    end
endmodule
