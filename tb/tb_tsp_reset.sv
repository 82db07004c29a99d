// Reset bench of tsp_ctrl: every output bit must be known from reset on.
`timescale 1ns / 1ps
module tb_tsp_reset;

  logic       clk_ref = 1'b0;
  logic       clk_fb = 1'b0;
  logic       rst_n = 1'bx;
  logic [7:0] cmp_hi, cmp_lo;
  logic       wide, miss;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [7:0] cell_hi, cell_lo, cell_bup, cell_bdn;
  logic       pump_en, int_en, guard, force_up, force_dn;
  logic [4:0] trim;
  logic [1:0] div_sel;
  logic       restart, locked, ref_lost, hold, cal_done, cal_fail, range_edge, preset;

  tsp_ctrl dut (.*);

  logic [59:0] outputs;
  assign outputs = {reg_rdata, cell_hi, cell_lo, cell_bup, cell_bdn, pump_en, int_en, guard,
                    force_up, force_dn, trim, div_sel, restart, locked, ref_lost, hold,
                    cal_done, cal_fail, range_edge, preset};

  int unknown = 0, samples = 0;
  bit fb_running;
  int seed = 20260612;

  // Counts unknown bits once per sample and names the first few.
  task automatic sample(input string when);
    int bad;
    bad = 0;
    foreach (outputs[b]) if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) bad++;
    samples++;
    if (bad > 0 && unknown < 200) $display("unknown %s at %0d ns: %b", when, $time, outputs);
    unknown += bad;
  endtask

  always #2 clk_ref = ~clk_ref;
  always #2.1 if (fb_running) clk_fb = ~clk_fb;

  task automatic random_inputs();
    cmp_hi    = 8'($urandom(seed));
    cmp_lo    = 8'($urandom(seed));
    wide      = 1'($urandom(seed));
    miss      = 1'($urandom(seed));
    reg_addr  = 3'($urandom(seed));
    reg_wdata = 8'($urandom(seed));
  endtask

  // One reset: held for a while with known, changing inputs, then released.
  task automatic reset_run(input bit fb, input string name);
    fb_running = fb;
    rst_n = 1'b0;
    random_inputs();
    #0.5 sample({name, " at the reset edge"});
    repeat (20) begin
      @(negedge clk_ref);
      random_inputs();
      sample({name, " in reset"});
    end
    rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk_ref);
      random_inputs();
      sample({name, " after release"});
    end
  endtask

  initial begin
    // inputs unknown until the reset edge, as at power-up
    cmp_hi = 'x;
    cmp_lo = 'x;
    wide = 1'bx;
    miss = 1'bx;
    reg_addr = 'x;
    reg_wdata = 'x;
    #1;
    reset_run(1'b0, "divider stopped");
    reset_run(1'b1, "divider running");
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
