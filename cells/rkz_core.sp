* rkz_core: the drawn core (transconductor, stacked quad, loads), one level above
* the leaf cells. Decks .include it; it is not a listed cell.
.subckt rkz_core VDD VSS INP INN LOIP LOIN LOQP LOQN OP ON PG VCMS NB
xgm   INP INN IDP IDN NB VSS                 rkz_gm
xquad IDP IDN LOIP LOIN LOQP LOQN OP ON VSS  rkz_quad
xload VDD OP ON PG VCMS                      rkz_load
.ends rkz_core
