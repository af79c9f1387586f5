// rakzdemod: behavioural model of the I channel (Verilog-A, compiled with OpenVAF).
//
// Same pins as the transistor channel (cells/rakzdemod.sp). The LO phases are
// analog inputs: the quad's commutation is a smooth function of the LO pin
// differentials, one tanh per switch layer, multiplied layer by layer, so the
// model needs no events (no cross, timer, transition, idtmod or absdelay).
//
// Every parameter comes from a block run at the same corner (benches/model.py;
// design review R5); none comes from the whole channel's gain. Defaults are the
// tt figures of that bench (signoff sim model --corner tt, extracted core,
// 2026-12-22; VOS rounded to 0), so an instance without a card is the typical
// channel. The conversion gain it composes is
//   G = (2/pi) * eta_sw * GM * REFF * ABUF   (small signal, 1 kHz IF)
// where eta_sw, the quad's switching efficiency with the bench's sine LO, is
// carried by the steering width VW (benches/model.py solves VW from it).

`include "constants.vams"
`include "disciplines.vams"

module rakzdemod_va(VDD, VSS, INP, INN, LOIP, LOIN, LOQP, LOQN, OUTP, OUTN);
    inout VDD, VSS, INP, INN, LOIP, LOIN, LOQP, LOQN, OUTP, OUTN;
    electrical VDD, VSS, INP, INN, LOIP, LOIN, LOQP, LOQN, OUTP, OUTN;
    electrical vif;   // the core's differential IF voltage, V(OP) - V(ON), referred to VSS

    // transconductor (rkz_gm through the held quad; core held in a switch state,
    // outputs shorted, differential DC sweep of the input)
    parameter real GM    = 1.4713e-04 from (0:inf);   // S, small-signal differential Gm
    parameter real VL    = 0.2718 from (0:inf);   // V, compression: i = GM*VL*tanh(vd/VL)
    // quad (rkz_gm into rkz_quad with the bench's sine LO, ammeters between them)
    parameter real VW    = 0.1053 from (0:inf);   // V, steering width of each layer's tanh
    // loads with rkz_cmfb and rkz_ifcap (core held, differential current injected, .ac)
    parameter real REFF  = 1.4404e+05 from (0:inf);   // ohm, differential resistance OP-ON
    parameter real CEFF  = 8.0395e-11 from (0:inf);  // F, differential capacitance OP-ON (IF pole)
    // output swing (core held, outputs free, the same input sweep as GM's)
    parameter real VOL   = 1.131 from (0:inf);      // V, the outputs' swing limit (at OP - ON)
    parameter real PL    = 6.625 from [1:inf);      // its sharpness: vif / (1 + |vif/VOL|^PL)^(1/PL)
    // followers (rkz_buf on the board's 2 pF || 1 Mohm, same held run)
    parameter real ABUF  = 0.866 from (0:inf);   // V/V, follower gain
    parameter real VOCM  = 0.5307;                   // V, output common mode (operating point)
    parameter real ROUT  = 5.1086e+03 from (0:inf);   // ohm, each output's resistance (.ac)
    parameter real VOS   = 0.0;                   // V, static output offset, OUTP - OUTN
                                                  // (held states' mean, inputs at their bias)
    // pins (rkz_pinbias and the gates behind it, held run's .op and .ac)
    parameter real RPIN  = 9.9955e+05 from (0:inf);   // ohm, each pin's DC path to its level
    parameter real CPIN  = 2.9740e-13 from [0:inf);  // F, each pin's capacitance to VSS
    parameter real VINCM = 0.8861;                  // V, input pins' level (VGM)
    parameter real VLOBCM = 0.8367;                  // V, LOI pins' level (VLOB)
    parameter real VLOTCM = 1.296;                  // V, LOQ pins' level (VLOT)
    // supply (held runs' supply current, mean of the states)
    parameter real IDD   = 1.3011e-04 from [0:inf);   // A, VDD to VSS

    real vd, ilin, s, vlim;

    analog begin
        // pins: each a resistor to its level and a capacitance to VSS
        I(INP, VSS)  <+ (V(INP, VSS)  - VINCM)  / RPIN + CPIN * ddt(V(INP, VSS));
        I(INN, VSS)  <+ (V(INN, VSS)  - VINCM)  / RPIN + CPIN * ddt(V(INN, VSS));
        I(LOIP, VSS) <+ (V(LOIP, VSS) - VLOBCM) / RPIN + CPIN * ddt(V(LOIP, VSS));
        I(LOIN, VSS) <+ (V(LOIN, VSS) - VLOBCM) / RPIN + CPIN * ddt(V(LOIN, VSS));
        I(LOQP, VSS) <+ (V(LOQP, VSS) - VLOTCM) / RPIN + CPIN * ddt(V(LOQP, VSS));
        I(LOQN, VSS) <+ (V(LOQN, VSS) - VLOTCM) / RPIN + CPIN * ddt(V(LOQN, VSS));

        // transconductor: differential current with its compression
        vd   = V(INP, INN);
        ilin = GM * VL * tanh(vd / VL);

        // quad: bottom layer on LOI, top layer on LOQ; with LOIP and LOQP high the
        // current goes straight through (s = +1), and s = sgn(LOI)*sgn(LOQ) far
        // from the crossings: a 100 kHz commutation from a 50 kHz LO
        s = tanh(V(LOIP, LOIN) / VW) * tanh(V(LOQP, LOQN) / VW);

        // loads: the commutated current into REFF || CEFF (the IF pole)
        I(vif, VSS) <+ V(vif, VSS) / REFF + CEFF * ddt(V(vif, VSS)) - s * ilin;

        // output swing: the loads, bleeds and top switches leave their linear range
        // as the IF voltage grows (a slow, memoryless limit at the IF)
        vlim = V(vif, VSS) / pow(1 + pow(abs(V(vif, VSS)) / VOL, PL), 1 / PL);

        // followers: each output a source ABUF * (its half of vlim) behind ROUT
        I(OUTP, VSS) <+ (V(OUTP, VSS) - (VOCM + 0.5 * (ABUF * vlim + VOS))) / ROUT;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - (VOCM - 0.5 * (ABUF * vlim + VOS))) / ROUT;

        // supply: the channel's quiescent current
        I(VDD, VSS) <+ IDD;
    end
endmodule
