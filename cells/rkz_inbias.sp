* rkz_inbias: DC paths of the AC-coupled input pins in the clocked channel: R_B sets
* INP and INN to VGM, as rkz_pinbias does in the pin mode (same resistors, the same
* reasons: 1 Mohm res_high_po of 3,076 squares each, separate instances so that the
* pair's two resistors are matched devices with their own draws). The clocked
* channel has no LO pins, so it has no R_LO.
.subckt rkz_inbias INP INN VGM VSS
XRBP  INP  VGM  VSS sky130_fd_pr__res_high_po w=1 l=3076
XRBN  INN  VGM  VSS sky130_fd_pr__res_high_po w=1 l=3076
.ends rkz_inbias
