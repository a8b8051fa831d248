// moomix hard macro

(* blackbox *)
module moomix_macro (
    input  wire RFIN,
    inout  wire TP,
    inout  wire TN,
    input  wire LOP,
    input  wire LON,
    output wire IFP,
    output wire IFN,
    input  wire CLK,
    input  wire EN,
    output wire READY,
    inout  wire VDDA,
    inout  wire VSS
);
endmodule
