// Self-checking testbench of the tsp_ctrl pointer, presets and registers.
`timescale 1ns / 1ps
module tb_tsp_ctrl;

  localparam int RANDOM_CYCLES = 20000;

  logic       clk_ref = 1'b0;
  logic       clk_fb = 1'b0;
  logic       rst_n = 1'bx;
  logic [7:0] cmp_hi = '0, cmp_lo = '0;
  logic       wide = 1'b0, miss = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [7:0] cell_hi, cell_lo, cell_bup, cell_bdn;
  logic       pump_en, int_en, guard, force_up, force_dn;
  logic [4:0] trim;
  logic [1:0] div_sel;
  logic       restart, locked, ref_lost, hold, cal_done, cal_fail, range_edge, preset;

  tsp_ctrl dut (.*);

  always #2 clk_ref = ~clk_ref;

  // REFERENCE MODEL
  int model_sync, model_p, model_preset, model_holdoff, moves_up, moves_down, keeps;
  int model_ramp_time;
  bit model_started, model_keep;
  logic [7:0] model_ramp;

  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      model_sync    = 0;
      model_p       = 4;
      model_preset  = 16;
      model_holdoff = 0;
      model_started = 0;
      model_keep    = 0;
      model_ramp    = 0;
      model_ramp_time = 0;
    end else if (model_sync < 2) begin
      model_sync = model_sync + 1;
    end else begin
      int lower, upper, old_p;
      bit up, down, idle, wrote, run, moved;
      model_started = 1;
      lower = model_p - 1;
      upper = model_p;
      up    = cmp_hi[upper] && model_p < 7;
      down  = cmp_lo[lower] && model_p > 1;
      idle = model_holdoff == 0;
      // pointer moves and hold ramps follow the sequencer's integral enable
      run = int_en;
      moved = 0;
      old_p = model_p;
      wrote = reg_we && reg_addr == 5 && reg_wdata[6:3] == 0 && reg_wdata[2:0] != 0;
      if (model_holdoff > 0) model_holdoff = model_holdoff - 1;
      if (reg_we && reg_addr == 5 && reg_wdata[6:3] == 0 && reg_wdata[2:0] != 0) begin
        model_p      = reg_wdata[2:0];
        model_preset = reg_wdata[7] ? 0 : 16;
      end else if (reg_we && reg_addr == 0 && reg_wdata[4]) begin
        model_preset = 0;
      end else if (model_preset > 0) begin
        model_preset = model_preset - 1;
      end else if (idle && run && up != down) begin
        model_p       = up ? model_p + 1 : model_p - 1;
        model_holdoff = 2;
        moved = 1;
        if (up) moves_up++;
        else    moves_down++;
      end
      if (wrote || model_preset > 0) begin
        model_ramp = 0;
        model_ramp_time = 0;
      end else if (moved) begin
        // the cell just latched ramps to its rail, cells now in the pair drop out
        model_ramp[up ? old_p - 1 : old_p] = 1'b1;
        for (int k = 1; k <= 8; k++) if (k == model_p || k == model_p + 1) model_ramp[k-1] = 1'b0;
        model_ramp_time = 1280;
      end else if (model_ramp_time > 0 && run) begin
        model_ramp_time = model_ramp_time - 1;
        if (model_ramp_time == 0) model_ramp = 0;
      end
      model_keep = !wrote && model_preset == 0 && model_p == old_p && idle;
      if (model_keep) keeps++;
    end
  end

  // CHECKS
  int failures = 0, unknown_bits = 0, checks = 0;

  task automatic check_outputs;
    logic [7:0] want_hi, want_lo, want_bup, want_bdn;
    logic       want_edge;
    logic [61:0] observed;
    for (int k = 1; k <= 8; k++) begin
      want_hi[k-1]  = k < model_p || (model_preset > 0 && k == model_p);
      want_lo[k-1]  = k > model_p + 1 || (model_preset > 0 && k == model_p + 1);
      want_bup[k-1] = model_keep && int_en && k == model_p;
      want_bdn[k-1] = model_keep && int_en && k == model_p + 1;
    end
    if (!int_en) begin
      want_hi = want_hi & ~model_ramp;
      want_lo = want_lo & ~model_ramp;
    end
    want_edge = model_p == 1 || model_p == 7;
    observed = {cell_hi, cell_lo, cell_bup, cell_bdn, preset, range_edge, trim, div_sel, pump_en, int_en,
                guard, force_up, force_dn, restart, locked, ref_lost, hold, cal_done, cal_fail,
                reg_rdata};
    foreach (observed[b]) if (observed[b] !== 1'b0 && observed[b] !== 1'b1) unknown_bits++;
    checks++;
    if (cell_hi !== want_hi || cell_lo !== want_lo || cell_bup !== want_bup
        || cell_bdn !== want_bdn
        || preset !== (model_preset > 0 && model_started) || range_edge !== want_edge
        || (cell_hi & cell_lo) !== 8'd0) begin
      failures++;
      if (failures <= 10)
        $display("FAIL %0t p=%0d preset=%0d hi=%b/%b lo=%b/%b bup=%b/%b bdn=%b/%b preset=%b edge=%b",
                 $time, model_p, model_preset, cell_hi, want_hi, cell_lo, want_lo,
                 cell_bup, want_bup, cell_bdn, want_bdn, preset, range_edge);
    end
    if (dut.pointer !== model_p[2:0]) begin
      failures++;
      if (failures <= 10) $display("FAIL %0t pointer %0d, model %0d", $time, dut.pointer, model_p);
    end
  endtask

  task automatic expect_read(input logic [2:0] address, input logic [7:0] value, input string name);
    reg_addr = address;
    #0.1;
    if (reg_rdata !== value) begin
      failures++;
      $display("FAIL read %s = %0d, expected %0d", name, reg_rdata, value);
    end
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] value);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  always @(negedge clk_ref) if (rst_n && model_sync == 2) check_outputs();

  // STIMULUS
  int seed = 20260417;

  initial begin
    // a falling edge on rst_n, so the asynchronous resets act with clk_fb stopped
    #0.5 rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;

    // reset values
    expect_read(3'd0, 8'h01, "control");
    expect_read(3'd1, 8'd2, "divider");
    expect_read(3'd2, 8'd51, "cal_target");
    expect_read(3'd3, 8'd16, "trim");
    expect_read(3'd4, 8'd0, "status");
    expect_read(3'd5, 8'd4, "pointer");
    expect_read(3'd6, 8'd0, "count");
    if (div_sel !== 2'd2 || trim !== 5'd16 || pump_en !== 1'b0 || int_en !== 1'b0
        || guard !== 1'b0 || force_up !== 1'b0 || force_dn !== 1'b0 || restart !== 1'b1) begin
      failures++;
      $display("FAIL loop controls after reset");
    end

    // no move during the preset
    cmp_hi = 8'hff;
    repeat (10) @(negedge clk_ref);
    if (dut.pointer !== 3'd4) begin
      failures++;
      $display("FAIL pointer moved during the preset");
    end

    // the locked write ends the preset and runs the pumps at once, then one
    // up move and none for two cycles
    write_register(3'd0, 8'h15);
    repeat (6) @(negedge clk_ref);
    cmp_hi = 8'h00;
    repeat (4) @(negedge clk_ref);

    // register writes
    write_register(3'd1, 8'd3);
    write_register(3'd3, 8'd5);
    write_register(3'd2, 8'd60);
    write_register(3'd0, 8'h05);
    expect_read(3'd1, 8'd3, "divider");
    expect_read(3'd3, 8'd5, "trim");
    expect_read(3'd2, 8'd60, "cal_target");
    expect_read(3'd0, 8'h05, "control");
    if (div_sel !== 2'd3 || trim !== 5'd5) begin
      failures++;
      $display("FAIL divider or trim output");
    end

    // pointer writes, 0 and 8 ignored
    write_register(3'd5, 8'd1);
    expect_read(3'd5, 8'd1, "pointer");
    expect_read(3'd4, 8'h28, "status");
    write_register(3'd5, 8'd0);
    write_register(3'd5, 8'd8);
    expect_read(3'd5, 8'd1, "pointer");
    repeat (20) @(negedge clk_ref);
    write_register(3'd5, 8'd7);
    repeat (20) @(negedge clk_ref);

    // range edges hold
    cmp_hi = 8'hff;
    repeat (6) @(negedge clk_ref);
    cmp_hi = 8'h00;
    write_register(3'd5, 8'd1);
    repeat (20) @(negedge clk_ref);
    cmp_lo = 8'hff;
    repeat (6) @(negedge clk_ref);
    cmp_lo = 8'h00;

    // random comparator flags and writes
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      @(negedge clk_ref);
      cmp_hi = 8'($random(seed)) & 8'($random(seed));
      cmp_lo = 8'($random(seed)) & 8'($random(seed));
      reg_we = (($random(seed) & 32'h7fff_ffff) % 200) == 0;
      reg_addr  = 3'd5;
      reg_wdata = 8'(($random(seed) & 32'h7fff_ffff) % 9);
      if ($random(seed) & 1) reg_wdata[7] = 1'b1;
      if (n % 5000 == 2500) begin
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
      end
    end
    reg_we = 1'b0;
    @(negedge clk_ref);

    $display("checks = %0d", checks);
    $display("moves_up = %0d", moves_up);
    $display("moves_down = %0d", moves_down);
    $display("keeper_cycles = %0d", keeps);
    $display("unknown_bits = %0d", unknown_bits);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
