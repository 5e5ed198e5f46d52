// dr_tap Verilog model
// The module is written by hand. The tap cell has only supplies, so it has no port and no
// specify block, and esdualrail.verilog copies this file unchanged.

`timescale 1ns/1ps
`celldefine

module dr_tap ();
endmodule

`endcelldefine
