// Closed-loop bench of tsp_ctrl around a behavioural model of the loop.
`timescale 1ps / 1ps
module tb_tsp_loop;

  logic       clk_ref = 1'b0;
  logic       clk_fb = 1'b0;
  logic       rst_n = 1'b0;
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

  // LOOP CONSTANTS
  localparam int  STEP     = 5;          // ps
  localparam int  TREF     = 4000;       // ps
  localparam real DT       = 5e-12;
  localparam real VDD      = 0.7;
  localparam real VU       = 0.525;
  localparam real VD       = 0.175;
  localparam real VCM      = 0.35;
  localparam real FLAT     = 0.1;        // flat end of a cell's transfer
  localparam real REACH    = 0.06;       // pump compliance short of each rail
  localparam real CS       = 1.75e-12;
  localparam real RPROP    = 1.5e3;
  localparam real CPROP    = 2e-12;
  localparam real ICP_INT  = 11e-6;      // at N = 16
  localparam real RAMP     = 1.2e4;      // weak hold switch, V/s
  localparam real STRONG   = 1e9;        // strong hold switch, V/s
  localparam real KEEPER   = 2.9e3;      // each keeper, V/s
  localparam real PARK     = 0.08;       // park flags, from each rail
  localparam int  WINDOW   = 100;        // lock window of the PFD, ps
  localparam int  GUARD    = 500;        // ps

  // CASE PARAMETERS
  real f_base, k_cell, k_prop, f_divider_max;

  // MODEL STATE
  real    level[8];
  real    vprop, phase, f_ring;
  int     modulus;
  bit     fb_high, up, dn, miss_stop;
  longint up_start, dn_start, last_ref_rise, last_fb_rise, miss_time;
  longint drop_from = -1, drop_until = -1;
  bit     restart_seen;
  int     seed = 20260611;
  real    phase_error;     // fb minus ref at the last comparison, ps

  function automatic real transfer(input real v);
    real x;
    x = v - FLAT;
    if (x < 0.0) x = 0.0;
    if (x > VDD - 2.0 * FLAT) x = VDD - 2.0 * FLAT;
    return x;
  endfunction

  function automatic real pump_current(input int code);
    return 40e-6 + real'(code) * 120e-6 / 31.0;
  endfunction

  function automatic real ring_frequency();
    real sum;
    sum = 0.0;
    for (int k = 0; k < 8; k++) sum += transfer(level[k]);
    return f_base + k_cell * sum + k_prop * (vprop - VCM);
  endfunction

  // Count difference of one calibration trial and the code the search should reach.
  function automatic real trial_count(input int code, input int n);
    return k_prop * pump_current(code) * RPROP / real'(n) * 256.0 * 4e-9;
  endfunction

  function automatic int ideal_code(input int n);
    int best;
    best = 0;
    for (int code = 0; code < 32; code++) if (trial_count(code, n) <= 51.0) best = code;
    return best;
  endfunction

  task automatic model_reset();
    for (int k = 0; k < 8; k++) level[k] = k < 4 ? VDD - REACH : REACH;
    vprop = VCM;
    phase = 0.0;
    fb_high = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    miss_stop = 1'b0;
    drop_from = -1;
    drop_until = -1;
    f_divider_max = 1e12;
  endtask

  // MODEL STEP
  initial begin
    longint now;
    bit     ref_next, ref_rise, ref_fall, fb_rise, up_active, dn_active;
    real    current, upi_rate, effective;
    bit     past_knee;
    int     n;
    now = 0;
    model_reset();
    forever begin
      #(STEP);
      now += STEP;

      // reference with its dropouts
      ref_next = (now % TREF) < TREF / 2 && !(now >= drop_from && now < drop_until);
      ref_rise = ref_next && !clk_ref;
      ref_fall = !ref_next && clk_ref;
      clk_ref = ref_next;
      if (ref_rise) last_ref_rise = now;

      // ring and divider; a divider past its top speed drops every other edge
      n = 2 * (int'(div_sel) + 6);
      modulus = n;
      f_ring = ring_frequency();
      if (f_ring < 1e8) f_ring = 1e8;
      effective = f_ring > f_divider_max ? f_ring / 2.0 : f_ring;
      fb_rise = 1'b0;
      if (restart) begin
        phase = -real'($urandom(seed) % 1000) / 1000.0;
        restart_seen = 1'b1;
        fb_high = 1'b0;
        seed = seed + 1;
      end else begin
        phase += effective * DT;
        if (phase >= real'(n)) begin
          phase -= real'(n);
          fb_rise = 1'b1;
          fb_high = 1'b1;
          last_fb_rise = now;
        end else if (phase >= real'(n) / 4.0) begin
          fb_high = 1'b0;
        end
      end
      clk_fb = fb_high;

      // phase detector
      if (restart || !pump_en) begin
        up = 1'b0;
        dn = 1'b0;
        miss_stop = 1'b0;
      end else begin
        if (fb_rise && dn) begin
          miss <= 1'b1;
          miss_time = now;
          if (guard) miss_stop = 1'b1;
        end
        if (ref_rise && !up) begin
          up = 1'b1;
          up_start = now;
        end
        if (fb_rise && !dn) begin
          dn = 1'b1;
          dn_start = now;
        end
        if (up && dn) begin
          phase_error = real'(dn_start - up_start);
          wide <= (dn_start > up_start ? dn_start - up_start : up_start - dn_start) > WINDOW;
          up = 1'b0;
          dn = 1'b0;
        end else if ((up && now - up_start > WINDOW) || (dn && now - dn_start > WINDOW)) begin
          wide <= 1'b1;
        end
      end
      if (ref_fall && miss && miss_time < last_ref_rise) miss <= 1'b0;

      // proportional path
      up_active = up && !miss_stop;
      dn_active = dn && !miss_stop;
      current = pump_current(int'(trim)) * (real'(up_active || force_up) - real'(dn_active || force_dn));
      vprop += (current / CPROP - (vprop - VCM) / (RPROP * CPROP)) * DT;

      // cells
      upi_rate = ICP_INT * real'(n) / 16.0 / CS * DT;
      past_knee = 1'b0;
      for (int k = 0; k < 8; k++)
        if ((cell_bup[k] && level[k] >= VDD - FLAT) || (cell_bdn[k] && level[k] <= FLAT))
          past_knee = 1'b1;
      for (int k = 0; k < 8; k++) begin
        real v, dv;
        v = level[k];
        if (preset && (cell_hi[k] || cell_lo[k])) begin
          v = cell_hi[k] ? VDD : 0.0;
        end else if (cell_hi[k]) begin
          v += RAMP * DT;
        end else if (cell_lo[k]) begin
          v -= RAMP * DT;
        end else if (int_en) begin
          dv = 0.0;
          if (up_active && (!guard || now - up_start < GUARD)) dv += upi_rate;
          if (dn_active && (!guard || now - dn_start < GUARD)) dv -= upi_rate;
          if (dv > 0.0 && v < VDD - REACH) v = v + dv > VDD - REACH ? VDD - REACH : v + dv;
          if (dv < 0.0 && v > REACH)       v = v + dv < REACH ? REACH : v + dv;
        end
        if (cell_bup[k] && (!past_knee || level[k] >= VDD - PARK)) v += KEEPER * DT;
        if (cell_bdn[k] && (!past_knee || level[k] <= PARK)) v -= KEEPER * DT;
        if (v > VDD) v = VDD;
        if (v < 0.0) v = 0.0;
        level[k] = v;
      end

      // clocked comparators, read by the logic at the next reference edge
      if (ref_rise)
        for (int k = 0; k < 8; k++) begin
          cmp_hi[k] <= level[k] >= VU;
          cmp_lo[k] <= level[k] <= VD;
        end
    end
  end

  // GLOBAL CHECKS
  int failures = 0, cases = 0, case_failures = 0;
  string case_name;
  logic [1:0] div_seen = 2'd2;
  bit hold_seen, preset_seen, lockup_seen;
  longint pump_start, released_at;

  task automatic fail(input string what);
    case_failures++;
    if (case_failures <= 6) $display("FAIL %s at %0.3f us: %s", case_name, real'($time) / 1e6, what);
  endtask

  always @(negedge clk_ref) begin
    if (rst_n) begin
      if ((cell_hi & cell_lo) != 8'd0) fail("a cell held at both rails");
      if (!int_en && (cell_bup != 8'd0 || cell_bdn != 8'd0)) fail("keeper on with the pumps stopped");
      if (div_sel != div_seen && locked) fail("divider changed while locked");
      if (hold) hold_seen = 1'b1;
      if (dut.lockup) lockup_seen = 1'b1;
    end
    div_seen = div_sel;
  end

  always @(posedge pump_en) if (pump_start < 0) pump_start = $time;
  always @(posedge preset) preset_seen = 1'b1;

  longint restart_fall = -1, integral_rise = -1;
  always @(negedge restart) restart_fall = $time;
  always @(posedge int_en) integral_rise = $time;

  // STIMULUS HELPERS
  task automatic write_register(input logic [2:0] address, input logic [7:0] value);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic start_case(input string name, input real base);
    case_name = name;
    case_failures = 0;
    rst_n = 1'b0;
    f_base = base;
    k_cell = 0.575e9;
    k_prop = 7e9;
    #(20000);
    model_reset();
    hold_seen = 1'b0;
    preset_seen = 1'b0;
    lockup_seen = 1'b0;
    pump_start = -1;
    @(negedge clk_ref);
    rst_n = 1'b1;
    released_at = $time;
    // writes count from the third edge, after the reset synchroniser
    repeat (2) @(negedge clk_ref);
  endtask

  task automatic end_case();
    cases++;
    if (case_failures > 0) failures++;
    $display("case %s: %s", case_name, case_failures > 0 ? "failed" : "passed");
  endtask

  // Waits in reference periods of model time, so a stopped reference cannot hang it.
  task automatic wait_lock(input real limit_us, input bit calibrated, output real taken_us);
    longint start;
    start = $time;
    taken_us = -1.0;
    while (real'($time - start) < limit_us * 1e6) begin
      #(TREF);
      if (locked && (cal_done || !calibrated)) begin
        taken_us = real'($time - start) / 1e6;
        return;
      end
    end
  endtask

  task automatic expect_lock(input real limit_us, input bit calibrated, input string what);
    real taken;
    wait_lock(limit_us, calibrated, taken);
    if (taken < 0.0) fail($sformatf("no lock within %0.1f us %s", limit_us, what));
  endtask

  // The loop in lock: frequency and phase settled.
  task automatic check_settled(input string what);
    real want;
    #(200 * TREF);
    want = 250e6 * real'(modulus);
    if (!locked) fail($sformatf("not locked %s", what));
    if (f_ring < want * 0.995 || f_ring > want * 1.005)
      fail($sformatf("ring at %0.4f GHz, %0.4f wanted %s", f_ring / 1e9, want / 1e9, what));
    if (phase_error > 60.0 || phase_error < -60.0)
      fail($sformatf("phase error %0.1f ps %s", phase_error, what));
  endtask

  task automatic check_trim(input int n, input string what);
    int want;
    want = ideal_code(n);
    if (int'(trim) < want - 1 || int'(trim) > want + 1)
      fail($sformatf("trim %0d, search should give %0d %s", trim, want, what));
    if (cal_fail) fail($sformatf("cal_fail %s", what));
  endtask

  // Cold start to lock, calibration and relock at modulus n.
  task automatic cold_start(input int n, input bit calibrated, output real taken_us);
    if (n != 16) write_register(3'd1, 8'(n / 2 - 6));
    if (!calibrated) write_register(3'd0, 8'h05);
    wait_lock(60.0, calibrated, taken_us);
  endtask

  task automatic stop_reference(input real length_ns);
    drop_from  = ($time / TREF + 1) * TREF - 1000;
    drop_until = drop_from + longint'(length_ns * 1000.0);
  endtask

  task automatic drop_edges(input int count);
    drop_from  = ($time / TREF + 1) * TREF - 1000;
    drop_until = drop_from + count * TREF;
  endtask

  // Largest change of any cell level over a span of model time.
  task automatic watch_cells(input real span_ns, output real moved);
    real start[8];
    longint stop;
    for (int k = 0; k < 8; k++) start[k] = level[k];
    moved = 0.0;
    stop = $time + longint'(span_ns * 1000.0);
    while ($time < stop) begin
      #(STEP * 20);
      for (int k = 0; k < 8; k++)
        if ((level[k] - start[k]) > moved || (start[k] - level[k]) > moved)
          moved = level[k] > start[k] ? level[k] - start[k] : start[k] - level[k];
    end
  endtask

  // CASES
  task automatic case_cold(input int n);
    real taken;
    start_case($sformatf("cold_start_n%0d", n), 2.6e9);
    cold_start(n, 1'b1, taken);
    if (taken < 0.0) fail("no lock with calibration");
    if (pump_start < released_at + 256000)
      fail($sformatf("pumps ran %0.1f ns after reset release", real'(pump_start - released_at) / 1e3));
    if (!preset_seen) fail("no preset");
    check_trim(n, "");
    check_settled("after calibration");
    if (reg_read_count() * 8 > 51 * 9 || reg_read_count() * 8 < 51 * 7)
      fail($sformatf("count register %0d", reg_read_count()));
    $display("  lock and calibration in %0.2f us, trim %0d", taken, trim);
    end_case();
  endtask

  function automatic int reg_read_count();
    return int'(dut.count);
  endfunction

  // A ring gain too low or too high for the trim range: the search ends at
  // an end code, cal_fail is set and the loop runs on that code.
  task automatic case_cal_fail(input bit high);
    real taken;
    int want;
    start_case(high ? "calibration_fails_high" : "calibration_fails_low", 2.6e9);
    k_prop = high ? 2.2e10 : 1.8e9;
    want = high ? 0 : 31;
    cold_start(16, 1'b1, taken);
    if (taken < 0.0) fail("no lock after calibration");
    if (!cal_fail) fail("cal_fail not set");
    if (int'(trim) != want) fail($sformatf("trim %0d, the search should end at %0d", trim, want));
    // each end of a count window is synchronised, so the difference is good to 2
    if (real'(reg_read_count()) < trial_count(want, 16) - 2.0
        || real'(reg_read_count()) > trial_count(want, 16) + 2.0)
      fail($sformatf("count register %0d, %0.1f expected", reg_read_count(), trial_count(want, 16)));
    check_settled("on the failed code");
    end_case();
  endtask

  task automatic case_divider(input int from, input int to, input bit calibrated);
    real taken;
    start_case(calibrated ? $sformatf("divider_%0d_to_%0d_calibrating", from, to)
                          : $sformatf("divider_%0d_to_%0d", from, to), 2.6e9);
    cold_start(from, 1'b1, taken);
    if (taken < 0.0) fail("no first lock");
    #(100 * TREF);
    if (!calibrated) write_register(3'd0, 8'h05);
    hold_seen = 1'b0;
    write_register(3'd1, 8'(to / 2 - 6));
    if (locked) fail("locked after the divider write");
    if (calibrated && cal_done) fail("calibration not started again");
    wait_lock(40.0, calibrated, taken);
    if (taken < 0.0) fail($sformatf("no lock at N = %0d", to));
    if (!calibrated && hold_seen) fail("hold entered out of lock");
    if (calibrated) check_trim(to, "after the new modulus");
    else check_trim(from, "kept from the first modulus");
    check_settled($sformatf("at N = %0d", to));
    $display("  relock in %0.2f us", taken);
    end_case();
  endtask

  task automatic case_loss_in_calibration();
    real taken;
    longint stop;
    start_case("reference_loss_in_calibration", 2.6e9);
    write_register(3'd1, 8'd2);
    stop = $time + 40_000_000;
    while (!(dut.state == 3'd5 && dut.cal_bit == 3'd2) && $time < stop) #(TREF);
    if (dut.state != 3'd5) fail("calibration never ran");
    stop_reference(1000.0);
    #(600_000);
    if (!ref_lost) fail("ref_lost not set");
    if (pump_en || force_up || force_dn) fail("pumps or forcing on with the reference stopped");
    wait_lock(60.0, 1'b1, taken);
    if (taken < 0.0) fail("no calibrated lock after the loss");
    check_trim(16, "after the calibration started again");
    end_case();
  endtask

  // Spreads the pair about its sum, both cells inside the comparators, so
  // that the differential keeper runs when the reference goes.
  task automatic split_pair();
    int lower;
    real sum;
    lower = int'(dut.pointer) - 1;
    sum = transfer(level[lower]) + transfer(level[lower + 1]);
    level[lower]     = FLAT + sum / 2.0 + 0.05;
    level[lower + 1] = FLAT + sum / 2.0 - 0.05;
    #(20 * TREF);
    if (cell_bup == 8'd0 || cell_bdn == 8'd0) fail("keepers off, so the case does not test their stop");
  endtask

  task automatic locked_start(input string name);
    real taken;
    start_case(name, 2.6e9);
    cold_start(16, 1'b1, taken);
    if (taken < 0.0) fail("no first lock");
    #(400 * TREF);
    hold_seen = 1'b0;
  endtask

  task automatic case_dropout(input int count);
    logic [4:0] trim_before;
    real moved, taken;
    longint released, integrating_from;
    locked_start(count > 1 ? $sformatf("dropout_%0d_edges", count) : "dropout_1_edge");
    trim_before = trim;
    restart_fall = -1;
    split_pair();
    drop_edges(count);
    #(count * TREF + 8 * TREF);
    if (!hold) fail("hold not entered");
    if (ref_lost) fail("reference loss declared");
    watch_cells(20.0, moved);
    if (moved > 1e-3) fail($sformatf("a cell moved %0.2f mV in hold", moved * 1e3));
    wait_lock(2.0, 1'b1, taken);
    released = restart_fall;
    integrating_from = integral_rise;
    if (released < 0 || integrating_from - released < 12 * TREF)
      fail($sformatf("integral pumps on %0d cycles after the restart", (integrating_from - released) / TREF));
    if (taken < 0.0) fail("no relock within 2 us");
    if (trim != trim_before || !cal_done) fail("calibration disturbed");
    check_settled("after the dropout");
    end_case();
  endtask

  task automatic case_long_loss();
    logic [4:0] trim_before;
    real moved, taken;
    locked_start("loss_5us_in_hold");
    trim_before = trim;
    split_pair();
    stop_reference(5000.0);
    #(1000 + 20_000);
    if (!ref_lost) fail("ref_lost not set");
    if (pump_en || int_en) fail("pumps running with the reference stopped");
    watch_cells(4900.0, moved);
    if (moved > 1e-3) fail($sformatf("a cell moved %0.2f mV in hold", moved * 1e3));
    // locked reads 1 until the returning reference clocks the loss in
    while ($time < drop_until) #(TREF);
    #(4 * TREF);
    if (!hold) fail("hold not entered when the reference returned");
    wait_lock(2.0, 1'b1, taken);
    if (taken < 0.0) fail("no relock within 2 us of the reference's return");
    $display("  relock %0.2f us after the return", taken);
    if (trim != trim_before || !cal_done) fail("calibration disturbed");
    check_settled("after the loss");
    end_case();
  endtask

  // A loss right after a move: the cell just latched must keep its level.
  task automatic case_loss_after_move(input bit upward);
    int n, latched;
    logic [2:0] first_pointer;
    real start, taken;
    longint stop;
    n = upward ? 18 : 12;
    start_case(upward ? "loss_after_move_up" : "loss_after_move_down", 2.6e9);
    if (n != 16) write_register(3'd1, 8'(n / 2 - 6));
    // The first move latches the preset cell, already at its rail, so the
    // loss follows the second.
    stop = $time + 10_000_000;
    for (int move = 0; move < 2; move++) begin
      first_pointer = dut.pointer;
      while (dut.pointer == first_pointer && $time < stop) #(TREF / 4);
    end
    if (dut.pointer == first_pointer) fail("no second move");
    if ((dut.pointer > first_pointer) != upward) fail("moved the wrong way");
    latched = upward ? int'(first_pointer) - 1 : int'(first_pointer);
    #(3 * TREF);
    start = level[latched];
    stop_reference(2000.0);
    #(2000_000);
    if (level[latched] - start > 1e-3 || start - level[latched] > 1e-3)
      fail($sformatf("latched cell %0d moved %0.2f mV while the pumps were stopped",
                     latched + 1, (level[latched] - start) * 1e3));
    wait_lock(60.0, 1'b1, taken);
    if (taken < 0.0) fail("no lock after the loss");
    check_settled("after the loss");
    end_case();
  endtask

  // Bands 1 and 7 lock with the end cell past its comparator, and are left alone.
  task automatic case_end_band(input bit top);
    real taken;
    start_case(top ? "lock_in_band_7" : "lock_in_band_1", top ? 2.22e9 : 2.98e9);
    cold_start(top ? 18 : 12, 1'b1, taken);
    if (taken < 0.0) fail("no lock");
    preset_seen = 1'b0;
    check_settled("");
    #(1000 * TREF);
    if (dut.pointer != (top ? 3'd7 : 3'd1)) fail($sformatf("locked at p = %0d", dut.pointer));
    if (top && !cmp_hi[7]) fail("cell 8 below Vu, so the case does not test the rule");
    if (!top && !cmp_lo[0]) fail("cell 1 above Vd, so the case does not test the rule");
    if (preset_seen || lockup_seen) fail("lock-up declared in lock");
    if (!locked) fail("lock lost");
    end_case();
  endtask

  task automatic case_lockup();
    real taken;
    start_case("lockup_at_p7", 2.6e9);
    write_register(3'd1, 8'd3);
    write_register(3'd5, 8'h87);
    write_register(3'd0, 8'h15);
    for (int k = 0; k < 6; k++) level[k] = VDD;
    level[6] = VDD - REACH;
    level[7] = 0.6;
    f_divider_max = 4.75e9;
    #(100 * TREF);
    if (!(f_ring > f_divider_max)) fail("ring not past the divider");
    preset_seen = 1'b0;
    wait_lock(20.0, 1'b0, taken);
    if (!lockup_seen || !preset_seen) fail("lock-up not declared");
    if (taken < 0.0) fail("no lock after the lock-up");
    check_settled("after the lock-up");
    end_case();
  endtask

  // The locked write that a settling deck uses.
  task automatic case_locked_write();
    start_case("locked_write", 2.6e9);
    write_register(3'd5, 8'h84);
    write_register(3'd3, 8'd9);
    write_register(3'd0, 8'h15);
    @(negedge clk_ref);
    if (!locked || !cal_done || cal_fail || hold) fail("status after the locked write");
    if (!pump_en || !int_en || restart || preset || !guard) fail("loop controls after the locked write");
    if (trim != 5'd9) fail("trim not taken");
    if (cell_hi != 8'b0000_0111 || cell_lo != 8'b1110_0000) fail("pair not free");
    end_case();
  endtask

  // +trace prints the loop's state every 200 ns, +only=NAME runs the cases whose name starts so.
  string only = "";
  bit trace;
  initial begin
    trace = $test$plusargs("trace");
    void'($value$plusargs("only=%s", only));
  end

  always #(50 * TREF) if (trace)
    $display("%0.2f us st=%0d p=%0d f=%0.4f vprop=%0.3f pe=%0.0f lk=%b cal=%b/%b trim=%0d pump=%b int=%b hold=%b lost=%b N=%0d L=%0.3f U=%0.3f",
             real'($time) / 1e6, dut.state, dut.pointer, f_ring / 1e9, vprop, phase_error, locked, cal_done,
             cal_fail, trim, pump_en, int_en, hold, ref_lost, modulus,
             level[dut.pointer - 1], level[dut.pointer]);

  function automatic bit wanted(input string name);
    return only == "" || only == name;
  endfunction

  initial begin
    if (wanted("locked_write")) case_locked_write();
    if (wanted("cold_12")) case_cold(12);
    if (wanted("cold_16")) case_cold(16);
    if (wanted("cold_18")) case_cold(18);
    if (wanted("cal_fail_low")) case_cal_fail(1'b0);
    if (wanted("cal_fail_high")) case_cal_fail(1'b1);
    if (wanted("div_16_12")) case_divider(16, 12, 1'b0);
    if (wanted("div_18_12")) case_divider(18, 12, 1'b0);
    if (wanted("div_16_18")) case_divider(16, 18, 1'b1);
    if (wanted("loss_cal")) case_loss_in_calibration();
    if (wanted("drop_1")) case_dropout(1);
    if (wanted("drop_2")) case_dropout(2);
    if (wanted("loss_5us")) case_long_loss();
    if (wanted("move_up")) case_loss_after_move(1'b1);
    if (wanted("move_down")) case_loss_after_move(1'b0);
    if (wanted("band_1")) case_end_band(1'b0);
    if (wanted("band_7")) case_end_band(1'b1);
    if (wanted("lockup")) case_lockup();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
