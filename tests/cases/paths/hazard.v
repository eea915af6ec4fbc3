/* s = nand(a, !a) glitches low on a rising a, until the slow !a catches up */
module hazard(a, b, c, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  output z;
  wire z;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire s;
  sky130_fd_sc_hd__inv_1 _10_ (
    .A(a),
    .Y(_00_)
  );
  sky130_fd_sc_hd__inv_1 _11_ (
    .A(_00_),
    .Y(_01_)
  );
  sky130_fd_sc_hd__inv_1 _12_ (
    .A(_01_),
    .Y(_02_)
  );
  sky130_fd_sc_hd__inv_1 _13_ (
    .A(_02_),
    .Y(_03_)
  );
  sky130_fd_sc_hd__inv_1 _14_ (
    .A(_03_),
    .Y(_04_)
  );
  sky130_fd_sc_hd__nand2_1 _15_ (
    .A(a),
    .B(_04_),
    .Y(s)
  );
  sky130_fd_sc_hd__nand3_1 _16_ (
    .A(_02_),
    .B(s),
    .C(c),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 _17_ (
    .A(_02_),
    .B(b),
    .Y(z)
  );
endmodule
