* rakzdemod: the whole I channel. Decks .include rkz_core.sp and this file.
* Pins: VDD VSS, INP INN (sense electrodes, AC-coupled off chip), LOIP LOIN (LO 0/180 deg),
* LOQP LOQN (LO 90/270 deg), OUTP OUTN (buffered baseband).
* The capacitors marked "wire" are estimated wire loads, each with its assumed length
* at 0.1 fF/um (met1/met2 over field, area plus fringe), of the wires between blocks
* and to the pads, outside the drawn core: the core's own wiring comes from its
* extraction (signoff/rakzdemod.toml lists rkz_core with its layout). They stand
* until the rest of the channel is drawn.
.subckt rakzdemod VDD VSS INP INN LOIP LOIN LOQP LOQN OUTP OUTN
xbias VDD VSS NB VGM VLOB VLOT VCMREF                 rkz_bias
xpin  INP INN LOIP LOIN LOQP LOQN VGM VLOB VLOT VSS   rkz_pinbias
xcore VDD VSS INP INN LOIP LOIN LOQP LOQN OP ON PG VCMS NB rkz_core
xcmfb VDD VSS VCMS VCMREF PG NB OP ON                 rkz_cmfb
xifc  OP ON                                           rkz_ifcap
xbufp VDD VSS OP OUTP NB                              rkz_buf
xbufn VDD VSS ON OUTN NB                              rkz_buf
* wire: input lines, pad to gm gates, 300 um each
Cw_inp INP VSS 30f
Cw_inn INN VSS 30f
* wire: LO lines, pad to quad gates, 300 um each
Cw_loip LOIP VSS 30f
Cw_loin LOIN VSS 30f
Cw_loqp LOQP VSS 30f
Cw_loqn LOQN VSS 30f
* wire: outputs of the core to the IF cap, CMFB and buffers, 200 um each
Cw_op OP VSS 20f
Cw_on ON VSS 20f
* wire: PG from the CMFB to the bleed gates, 100 um
Cw_pg PG VSS 10f
* wire: buffered outputs to their pads, 300 um each
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
* wire: NB to the sinks of every block, 500 um
Cw_nb NB VSS 50f
.ends rakzdemod
