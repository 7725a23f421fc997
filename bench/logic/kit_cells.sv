// The kit cell that rtl/ draws by name, as a black box for synthesis outside the flow.
(* blackbox *)
module INVx4_ASAP7_75t_L (
    input  wire A,
    output wire Y
);
endmodule
