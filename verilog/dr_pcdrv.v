// dr_pcdrv Verilog model
// The precharge driver is a non-inverting buffer from A to X, which drives the PC
// pins of the domino cells. The specify block between the two marker comments is
// written by esdualrail.verilog from the typical corner's Liberty file; do not edit
// it by hand.

`timescale 1ns/1ps
`celldefine

module dr_pcdrv (A, X);
  input A;
  output X;

  buf (X, A);

  // begin specify, written by esdualrail.verilog
  specify
    // ns, at index_1[1] and index_2[1] of each table (input slew 0.174 ns, load 0.0234 pF)
    (A => X) = (0.1677, 0.1652);
  endspecify
  // end specify
endmodule

`endcelldefine
