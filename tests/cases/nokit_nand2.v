// a two-input NAND with a timing model, for the truth table check
module nokit_nand2 (Y, A, B);
    output Y;
    input A;
    input B;
    nand (Y, A, B);
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
        (B -=> Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
