// Behavioural model of the icefall-step filter core: three tanh-doublet integrators in IFLF form.
`include "constants.vams"
`include "disciplines.vams"

module icefall_step(inp, inn, outp, outn, vcm, vss);
    inout inp, inn, outp, outn, vcm, vss;
    electrical inp, inn, outp, outn, vcm, vss;
    electrical v2p, v2n, v3p, v3n;

    // DOUBLET
    parameter real ratio = 5 from (1:inf);

    // TAIL CURRENT OF EACH PAIR
    parameter real int1_stage1_tail = 2.44e-9 from [0:inf);
    parameter real int1_stage2_tail = 0.17e-9 from [0:inf);
    parameter real int1_stage3_tail = 2.44e-9 from [0:inf);
    parameter real int2_stage1_tail = 0.39e-9 from [0:inf);
    parameter real int2_stage2_tail = 0.54e-9 from [0:inf);
    parameter real int2_stage3_tail = 0.90e-9 from [0:inf);
    parameter real int3_stage1_tail = 0.54e-9 from [0:inf);
    parameter real int3_stage2_tail = 0.54e-9 from [0:inf);

    // SLOPE FACTOR
    parameter real int1_stage1_n = 1.3 from (0:inf);
    parameter real int1_stage2_n = 1.3 from (0:inf);
    parameter real int1_stage3_n = 1.3 from (0:inf);
    parameter real int2_stage1_n = 1.3 from (0:inf);
    parameter real int2_stage2_n = 1.3 from (0:inf);
    parameter real int2_stage3_n = 1.3 from (0:inf);
    parameter real int3_stage1_n = 1.3 from (0:inf);
    parameter real int3_stage2_n = 1.3 from (0:inf);

    // NODES, EACH SIDE TO VSS
    parameter real node1_capacitance = 21e-12 from (0:inf);
    parameter real node2_capacitance = 20e-12 from (0:inf);
    parameter real node3_capacitance = 20e-12 from (0:inf);
    parameter real node1_conductance = 1e-10 from [0:inf);
    parameter real node2_conductance = 1e-10 from [0:inf);
    parameter real node3_conductance = 1e-10 from [0:inf);

    // Differential output current I(outp) - I(outn) of one stage. Each pair is
    // subthreshold, I ~ W exp(-Vg / (n UT)), with a common source and tail I_B.
    // Pair a has the wide device (m) on inp and pair b on inn, and each inp
    // device drains into outn, so with x = Vid / (n UT)
    //   pair a: I_B tanh((x - ln m) / 2),  pair b: I_B tanh((x + ln m) / 2)
    //   I_out = I_B [tanh((x - ln m) / 2) + tanh((x + ln m) / 2)]
    // and gm = 4m / (1 + m)^2 * I_B / (n UT) at Vid = 0.
    analog function real doublet;
        input difference, tail, slope, width_ratio, thermal;
        real difference, tail, slope, width_ratio, thermal;
        real x;
        begin
            x = difference / (slope * thermal);
            doublet = tail * (tanh((x - ln(width_ratio)) / 2) + tanh((x + ln(width_ratio)) / 2));
        end
    endfunction

    real thermal;
    real current1, current2, current3;

    analog begin
        thermal = $vt;

        // INT1: V2, Vin and -Vout into the output node
        current1 = doublet(V(v2p, v2n), int1_stage1_tail, int1_stage1_n, ratio, thermal)
                 + doublet(V(inp, inn), int1_stage2_tail, int1_stage2_n, ratio, thermal)
                 + doublet(V(outn, outp), int1_stage3_tail, int1_stage3_n, ratio, thermal);

        // INT2: V3, Vin and -Vout into V2
        current2 = doublet(V(v3p, v3n), int2_stage1_tail, int2_stage1_n, ratio, thermal)
                 + doublet(V(inp, inn), int2_stage2_tail, int2_stage2_n, ratio, thermal)
                 + doublet(V(outn, outp), int2_stage3_tail, int2_stage3_n, ratio, thermal);

        // INT3: Vin and -Vout into V3
        // Its third stage is unbiased, with its gates on vcm, so it carries no current.
        current3 = doublet(V(inp, inn), int3_stage1_tail, int3_stage1_n, ratio, thermal)
                 + doublet(V(outn, outp), int3_stage2_tail, int3_stage2_n, ratio, thermal);

        // STAGE CURRENTS
        // Half of each difference goes into either side. The CMFB holds the common
        // mode, which the model does by returning each side's conductance to vcm.
        I(vss, outp) <+ current1 / 2;
        I(vss, outn) <+ -current1 / 2;
        I(vss, v2p) <+ current2 / 2;
        I(vss, v2n) <+ -current2 / 2;
        I(vss, v3p) <+ current3 / 2;
        I(vss, v3n) <+ -current3 / 2;

        // NODE CAPACITANCE
        I(outp, vss) <+ node1_capacitance * ddt(V(outp, vss));
        I(outn, vss) <+ node1_capacitance * ddt(V(outn, vss));
        I(v2p, vss) <+ node2_capacitance * ddt(V(v2p, vss));
        I(v2n, vss) <+ node2_capacitance * ddt(V(v2n, vss));
        I(v3p, vss) <+ node3_capacitance * ddt(V(v3p, vss));
        I(v3n, vss) <+ node3_capacitance * ddt(V(v3n, vss));

        // OUTPUT CONDUCTANCE
        I(outp, vcm) <+ node1_conductance * V(outp, vcm);
        I(outn, vcm) <+ node1_conductance * V(outn, vcm);
        I(v2p, vcm) <+ node2_conductance * V(v2p, vcm);
        I(v2n, vcm) <+ node2_conductance * V(v2n, vcm);
        I(v3p, vcm) <+ node3_conductance * V(v3p, vcm);
        I(v3n, vcm) <+ node3_conductance * V(v3n, vcm);
    end
endmodule
