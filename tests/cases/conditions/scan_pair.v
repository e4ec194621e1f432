// Two scan flip-flops in a register path: the capturing flop takes the launching flop's Q on both D and SCD
module scan_pair (clock, d, scd, sce, q);
  input clock, d, scd, sce;
  output q;
  wire launched;

  sky130_fd_sc_hd__sdfxtp_1 launch (.CLK(clock), .D(d), .SCD(scd), .SCE(sce), .Q(launched));
  sky130_fd_sc_hd__sdfxtp_1 capture (.CLK(clock), .D(launched), .SCD(launched), .SCE(sce), .Q(q));
endmodule
