// 1:4 deserialiser of one stream: shift on CKD, output register on CK2G, Q[0] oldest.
`timescale 1ps/1fs

module nikso_deser (
    input  logic         D,
    input  logic         CK,
    input  logic         CK2G,
    output logic [3:0]   Q
);

    logic [3:0] shift = '0;            // shift[0] newest

    initial Q = '0;

    always @(posedge CK) shift <= {shift[2:0], D};

    always @(posedge CK2G) Q <= {shift[0], shift[1], shift[2], shift[3]};

endmodule
