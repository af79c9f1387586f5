* Stand-in for rakzdemod in the test of the leak deck's .ac (tests/test_leak_post.py),
* not a channel: each pin is 1 Mohm to a fixed level (as rkz_pinbias) and 1 pF to
* ground; VLOT is a fixed level for the deck's operating point; each output 1 Mohm
* to 0.75 V. The test solves the same network by hand as the known answer.
.subckt rakzdemod VDD VSS INP INN LOIP LOIN LOQP LOQN OUTP OUTN
Vgm   vgm  VSS 0.85
Vlob  vlob VSS 0.9
Vlot  vlot VSS 1.3
Vocm  ocm  VSS 0.75
Rinp  INP  vgm  1meg
Rinn  INN  vgm  1meg
Rlip  LOIP vlob 1meg
Rlin  LOIN vlob 1meg
Rlqp  LOQP vlot 1meg
Rlqn  LOQN vlot 1meg
Cinp  INP  VSS 1p
Cinn  INN  VSS 1p
Clip  LOIP VSS 1p
Clin  LOIN VSS 1p
Clqp  LOQP VSS 1p
Clqn  LOQN VSS 1p
Rop   OUTP ocm 1meg
Ron   OUTN ocm 1meg
.ends rakzdemod
