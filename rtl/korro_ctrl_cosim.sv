`timescale 1ns/1ps
// korro_ctrl_cosim -- korro_ctrl packed into vector ports for ngspice d_cosim
// (Icarus Verilog through ivlng). Top module of build/rtl/korro_ctrl_cosim.vvp.
//
// d_cosim maps its pins onto the top module's ports in declaration order,
// each port most significant bit first. So the d_cosim instance lists
//   inputs  [ din[27] ... din[0] ]
//   outputs [ dout[25] ... dout[0]  trim20[19] ... trim20[0]
//             trim60[19] ... trim60[0] ]
//
// din (28 bits)                     dout (26 bits)
//   [27:8]  trim_d[19:0]              [25:6]  count[19:0]
//   [7]     trim_sel                  [5]     err
//   [6]     trim_we                   [4]     done
//   [5]     ring                      [3]     busy
//   [4:3]   cfg[1:0]                  [2]     pleak
//   [2]     start                     [1]     nleak
//   [1]     rst_n                     [0]     en
//   [0]     clk
// trim20[19:0], trim60[19:0]: the trim registers.
//
// The outputs are three ports, not one: ngspice's Icarus shim (ivlng) keeps
// each port value in one 32-bit word, and a wider port hangs the simulation.
// Every port here must stay at 32 bits or fewer.

module korro_ctrl_cosim (
  input  logic [27:0] din,
  output logic [25:0] dout,
  output logic [19:0] trim20,
  output logic [19:0] trim60
);

  korro_ctrl u_ctrl (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .start    (din[2]),
    .cfg      (din[4:3]),
    .ring     (din[5]),
    .trim_we  (din[6]),
    .trim_sel (din[7]),
    .trim_d   (din[27:8]),
    .en       (dout[0]),
    .nleak    (dout[1]),
    .pleak    (dout[2]),
    .busy     (dout[3]),
    .done     (dout[4]),
    .err      (dout[5]),
    .count    (dout[25:6]),
    .trim20   (trim20),
    .trim60   (trim60)
  );

endmodule
