* rkz_core: the drawn core (transconductor, stacked quad, loads), one level above
* the leaf cells. Decks .include it. Inner nets that benches read (IDP IDN X Y SP
* SN) are named at this level, as the drawing labels them in its top cell.
.subckt rkz_core VDD VSS INP INN LOIP LOIN LOQP LOQN OP ON PG VCMS NB
xgm   INP INN IDP IDN NB VSS SP SN           rkz_gm
xquad IDP IDN LOIP LOIN LOQP LOQN OP ON VSS X Y rkz_quad
xload VDD OP ON PG VCMS                      rkz_load
.ends rkz_core
