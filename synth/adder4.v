// 4-bit ripple-carry adder whose sum passes a multiplexer, with an AND-OR-INVERT flag
module adder4 (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input  [3:0] bypass,
    input        select,
    output [3:0] sum,
    output       cout,
    output       flag_n
);
    wire [4:0] carry;
    wire [3:0] raw;

    assign carry[0] = cin;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : bit_slice
            assign raw[i] = a[i] ^ b[i] ^ carry[i];
            assign carry[i + 1] = ~(~(a[i] & b[i]) & ~(carry[i] & (a[i] ^ b[i])));
        end
    endgenerate

    assign sum = select ? bypass : raw;
    assign cout = carry[4];
    assign flag_n = ~((a[3] & b[3]) | (a[2] & b[2]) | cin);
endmodule
