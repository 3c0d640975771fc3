// Functions of the CPL voters, mapped onto the kit's cells by Yosys and ABC for the leakage comparison
module kit_maj3 (input A, input B, input C, output X, output XN);
    assign X = (A & B) | (B & C) | (A & C);
    assign XN = !X;
endmodule
