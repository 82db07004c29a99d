// Wrapper of tsp_ctrl for the ngspice d_cosim model built by vlnggen.
module tsp_ctrl_cosim (
  input  logic [2:0] clocks,       // clk_ref, clk_fb, rst_n
  input  logic [7:0] cmp_hi,
  input  logic [7:0] cmp_lo,
  input  logic [1:0] flags,        // wide, miss
  input  logic [3:0] reg_ctl,      // reg_we, reg_addr
  input  logic [7:0] reg_wdata,
  output logic [7:0] cell_hi,
  output logic [7:0] cell_lo,
  output logic [7:0] cell_bup,
  output logic [7:0] cell_bdn,
  output logic [4:0] loop,         // pump_en, int_en, guard, force_up, force_dn
  output logic [4:0] trim,
  output logic [1:0] div_sel,
  output logic [3:0] status,       // restart, preset, range_edge, locked
  output logic [2:0] pointer
);

  // Every port stays at 8 bits or less. vlnggen lists ports by Verilator's
  // width class and then in declaration order, and its shim builds bit masks
  // from a 32-bit int, which corrupts any vector over 32 bits.

  logic       pump_en, int_en, guard, force_up, force_dn;
  logic       restart, preset, range_edge, locked;
  logic [7:0] reg_rdata;
  logic       ref_lost, hold, cal_done, cal_fail;

  tsp_ctrl core (
    .clk_ref    (clocks[2]),
    .clk_fb     (clocks[1]),
    .rst_n      (clocks[0]),
    .cmp_hi     (cmp_hi),
    .cmp_lo     (cmp_lo),
    .wide       (flags[1]),
    .miss       (flags[0]),
    .reg_addr   (reg_ctl[2:0]),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_ctl[3]),
    .reg_rdata  (reg_rdata),
    .cell_hi    (cell_hi),
    .cell_lo    (cell_lo),
    .cell_bup   (cell_bup),
    .cell_bdn   (cell_bdn),
    .pump_en    (pump_en),
    .int_en     (int_en),
    .guard      (guard),
    .force_up   (force_up),
    .force_dn   (force_dn),
    .trim       (trim),
    .div_sel    (div_sel),
    .restart    (restart),
    .locked     (locked),
    .ref_lost   (ref_lost),
    .hold       (hold),
    .cal_done   (cal_done),
    .cal_fail   (cal_fail),
    .range_edge (range_edge),
    .preset     (preset)
  );

  assign loop    = {pump_en, int_en, guard, force_up, force_dn};
  assign status  = {restart, preset, range_edge, locked};
  assign pointer = core.pointer;

endmodule
