// =============================================================================
// skewed_cells.v: Yosys gate cells with random flip-flop output skew
// =============================================================================

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Gates, zero delay
// -----------------------------------------------------------------------------

module \$_NOT_   (input A, output Y);          assign Y = ~A;            endmodule
module \$_AND_   (input A, input B, output Y); assign Y = A & B;         endmodule
module \$_NAND_  (input A, input B, output Y); assign Y = ~(A & B);      endmodule
module \$_OR_    (input A, input B, output Y); assign Y = A | B;         endmodule
module \$_NOR_   (input A, input B, output Y); assign Y = ~(A | B);      endmodule
module \$_XOR_   (input A, input B, output Y); assign Y = A ^ B;         endmodule
module \$_XNOR_  (input A, input B, output Y); assign Y = ~(A ^ B);      endmodule
module \$_ANDNOT_ (input A, input B, output Y); assign Y = A & ~B;       endmodule
module \$_ORNOT_ (input A, input B, output Y); assign Y = A | ~B;        endmodule

module \$_MUX_ (input A, input B, input S, output Y);
    assign Y = S ? B : A;
endmodule

// -----------------------------------------------------------------------------
// Flip-flops
// -----------------------------------------------------------------------------

// Each output follows its flop 0 to 200 ps after the edge, drawn afresh at
// every edge, so two flops that change on one edge do so in either order.
// The delay is inertial, so an asynchronous reset still has the last word.

module \$_DFF_P_ (input C, input D, output Q);
    reg  state;
    real skew;
    always @(posedge C) begin
        skew = ($urandom % 201) * 0.001;
        state <= D;
    end
    assign #(skew) Q = state;
endmodule

module \$_DFF_N_ (input C, input D, output Q);
    reg  state;
    real skew;
    always @(negedge C) begin
        skew = ($urandom % 201) * 0.001;
        state <= D;
    end
    assign #(skew) Q = state;
endmodule

module \$_DFF_PN0_ (input C, input D, input R, output Q);
    reg  state;
    real skew;
    always @(posedge C or negedge R) begin
        skew = ($urandom % 201) * 0.001;
        state <= R ? D : 1'b0;
    end
    assign #(skew) Q = state;
endmodule

module \$_DFF_PN1_ (input C, input D, input R, output Q);
    reg  state;
    real skew;
    always @(posedge C or negedge R) begin
        skew = ($urandom % 201) * 0.001;
        state <= R ? D : 1'b1;
    end
    assign #(skew) Q = state;
endmodule

module \$_DFF_NN0_ (input C, input D, input R, output Q);
    reg  state;
    real skew;
    always @(negedge C or negedge R) begin
        skew = ($urandom % 201) * 0.001;
        state <= R ? D : 1'b0;
    end
    assign #(skew) Q = state;
endmodule

module \$_DFF_NN1_ (input C, input D, input R, output Q);
    reg  state;
    real skew;
    always @(negedge C or negedge R) begin
        skew = ($urandom % 201) * 0.001;
        state <= R ? D : 1'b1;
    end
    assign #(skew) Q = state;
endmodule
