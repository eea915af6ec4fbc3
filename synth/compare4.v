// Four-bit magnitude comparator with the parity of both operands
module compare4 (
    input  [3:0] a,
    input  [3:0] b,
    output       gt,
    output       eq,
    output       lt,
    output       parity
);

    assign gt = a > b;
    assign eq = a == b;
    assign lt = a < b;
    assign parity = ^{a, b};

endmodule
