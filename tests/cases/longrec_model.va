// longrec_model: parameter declarations in the form of model/rakzdemod.va, for
// tests/test_longrec.py (the card reader's known names and defaults).
module longrec_case(A, B);
    inout A, B;
    electrical A, B;
    parameter real GM    = 3.0e-4 from (0:inf);   // S
    parameter real VL    = 0.12   from (0:inf);   // V
    parameter real VW    = 0.05   from (0:inf);   // V
    parameter real REFF  = 5.0e4  from (0:inf);   // ohm
    parameter real ABUF  = 0.9    from (0:inf);   // V/V
    parameter real ROUT  = 5.0e3  from (0:inf);   // ohm
    parameter real VOS   = 0.0;                   // V
    // parameter real OLD = 1.0;  (a comment is not a declaration)
    analog begin
        I(A, B) <+ V(A, B) / REFF;
    end
endmodule
