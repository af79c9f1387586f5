* rkz_pinbias: DC paths of the AC-coupled pins (the architecture; the design review, R4).
* R_B sets INP and INN to VGM, R_LO sets LOIP and LOIN to VLOB and LOQP and LOQN to
* VLOT. Each is one res_high_po of 3,076 squares (w=1 l=3076: 1.00 Mohm at tt with
* its heads, 0.88 to 1.11 Mohm over the corners), separate instances so that the
* two resistors of a pair are matched devices with their own draws.
* 1 Mohm against 1 nF off chip: the pins settle in a few ms; the peak charging load
* is 2 x level / 1 Mohm (under 2.5 uA), which rkz_bias holds within 1 %.
* VSS is a port beyond the architecture's list: the res_high_po body (substrate
* under the poly) has to be tied somewhere, and it goes to VSS.

.subckt rkz_pinbias INP INN LOIP LOIN LOQP LOQN VGM VLOB VLOT VSS
XRBP  INP  VGM  VSS sky130_fd_pr__res_high_po w=1 l=3076
XRBN  INN  VGM  VSS sky130_fd_pr__res_high_po w=1 l=3076
XRLIP LOIP VLOB VSS sky130_fd_pr__res_high_po w=1 l=3076
XRLIN LOIN VLOB VSS sky130_fd_pr__res_high_po w=1 l=3076
XRLQP LOQP VLOT VSS sky130_fd_pr__res_high_po w=1 l=3076
XRLQN LOQN VLOT VSS sky130_fd_pr__res_high_po w=1 l=3076
.ends rkz_pinbias
