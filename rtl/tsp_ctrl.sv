// Tempspine loop controller: sequencer, trim calibration, detectors, cell pointer and registers.
module tsp_ctrl (
  input  logic       clk_ref,
  input  logic       clk_fb,
  input  logic       rst_n,
  input  logic [7:0] cmp_hi,
  input  logic [7:0] cmp_lo,
  input  logic       wide,
  input  logic       miss,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [7:0] cell_hi,
  output logic [7:0] cell_lo,
  output logic [7:0] cell_bup,
  output logic [7:0] cell_bdn,
  output logic       pump_en,
  output logic       int_en,
  output logic       guard,
  output logic       force_up,
  output logic       force_dn,
  output logic [4:0] trim,
  output logic [1:0] div_sel,
  output logic       restart,
  output logic       locked,
  output logic       ref_lost,
  output logic       hold,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       range_edge,
  output logic       preset
);

  localparam logic [2:0] POINTER_RESET = 3'd4;
  localparam logic [4:0] PRESET_CYCLES = 5'd16;
  localparam logic [1:0] MOVE_HOLDOFF  = 2'd2;

  localparam int BIAS_CYCLES    = 64;    // 256 ns
  localparam int RESTART_CYCLES = 2;
  localparam int INTEGRAL_HOLD  = 12;
  localparam int GOOD_EDGES     = 8;
  localparam int LOCK_CYCLES    = 64;
  localparam int UNLOCK_WIDE    = 4;     // in the last 16 cycles
  localparam int WINDOW         = 256;
  localparam int CAL_SETTLE     = 8;
  localparam int LOCKUP_SHORT   = 3;
  localparam int RAMP_CYCLES    = 1280;  // weak hold ramp, about 5 us

  localparam logic [2:0] ADDR_CONTROL    = 3'd0;
  localparam logic [2:0] ADDR_DIVIDER    = 3'd1;
  localparam logic [2:0] ADDR_CAL_TARGET = 3'd2;
  localparam logic [2:0] ADDR_TRIM       = 3'd3;
  localparam logic [2:0] ADDR_STATUS     = 3'd4;
  localparam logic [2:0] ADDR_POINTER    = 3'd5;
  localparam logic [2:0] ADDR_COUNT      = 3'd6;

  typedef enum logic [2:0] {
    IDLE, BIAS, RESTART, RUN, HOLD, CAL
  } state_t;

  // RESET SYNCHRONISERS
  logic [1:0] reset_sync, fb_reset_sync;
  logic       reset_n, fb_reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(negedge clk_fb or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign fb_reset_n = fb_reset_sync[1];

  // FEEDBACK DOMAIN
  // The fb flops use the falling edge. In lock the divider output rises with
  // the reference, so its falling edge samples the reference count well away
  // from the count's own change. The count is a 3-bit Gray code rather than a
  // toggle, so that a divider running slower than the reference, which sees
  // two reference edges in some of its cycles, never looks like a missing edge.
  logic [2:0] ref_bin, ref_gray;
  logic [2:0] ref_sync1, ref_sync2, ref_last, ref_now;
  logic [1:0] ack_sync;
  logic       ref_seen;
  logic [1:0] missing, primed;
  logic       lost_fb;
  logic [2:0] gap_bin, gap_gray;
  logic [9:0] fb_bin, fb_gray;
  logic       loss_ack;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      ref_bin  <= 3'd0;
      ref_gray <= 3'd0;
    end else begin
      ref_bin  <= ref_bin + 3'd1;
      ref_gray <= (ref_bin + 3'd1) ^ ((ref_bin + 3'd1) >> 1);
    end

  assign ref_now  = {ref_sync2[2], ref_sync2[2] ^ ref_sync2[1], ^ref_sync2};
  assign ref_seen = ref_now != ref_last;

  always_ff @(negedge clk_fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      ref_sync1   <= 3'd0;
      ref_sync2   <= 3'd0;
      ref_last    <= 3'd0;
      ack_sync    <= 2'd0;
      missing     <= 2'd0;
      primed      <= 2'd0;
      lost_fb     <= 1'b0;
      gap_bin     <= 3'd0;
      gap_gray    <= 3'd0;
      fb_bin      <= 10'd0;
      fb_gray     <= 10'd0;
    end else begin
      ref_sync1   <= ref_gray;
      ref_sync2   <= ref_sync1;
      ref_last    <= ref_now;
      ack_sync    <= {ack_sync[0], loss_ack};
      fb_bin      <= fb_bin + 10'd1;
      fb_gray     <= (fb_bin + 10'd1) ^ ((fb_bin + 10'd1) >> 1);
      // The synchroniser fills for two edges after reset before its edges count.
      if (primed != 2'd3) begin
        primed <= primed + 2'd1;
      end else if (ref_seen) begin
        missing <= 2'd0;
        // Cleared only once the reference side has seen the loss, so that the
        // pumps stay stopped until the sequencer holds them.
        if (ack_sync[1]) lost_fb <= 1'b0;
      end else begin
        gap_bin  <= gap_bin + 3'd1;
        gap_gray <= (gap_bin + 3'd1) ^ ((gap_bin + 3'd1) >> 1);
        if (missing != 2'd3) missing <= missing + 2'd1;
        if (missing == 2'd2) lost_fb <= 1'b1;
      end
    end

  // CROSSINGS TO THE REFERENCE DOMAIN
  logic [1:0] lost_sync;
  logic [2:0] gap_sync1, gap_sync2, gap_last;
  logic [9:0] count_sync1, count_sync2;
  logic       gap_event, lost;
  logic [9:0] fb_count;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      lost_sync   <= 2'd0;
      gap_sync1   <= 3'd0;
      gap_sync2   <= 3'd0;
      gap_last    <= 3'd0;
      count_sync1 <= 10'd0;
      count_sync2 <= 10'd0;
    end else begin
      lost_sync   <= {lost_sync[0], lost_fb};
      gap_sync1   <= gap_gray;
      gap_sync2   <= gap_sync1;
      gap_last    <= gap_sync2;
      count_sync1 <= fb_gray;
      count_sync2 <= count_sync1;
    end

  assign lost      = lost_sync[1];
  assign gap_event = gap_sync2 != gap_last;

  always_comb
    for (int b = 0; b < 10; b++) fb_count[b] = ^(count_sync2 >> b);

  // REGISTERS
  logic [2:0] control;    // skip calibration, force hold, enable
  logic [1:0] divider;
  logic [7:0] cal_target;
  logic [4:0] trim_reg;
  logic [7:0] count;

  logic write_control, write_divider, write_trim, restart_request, lock_request;
  logic force_hold, skip_cal;

  assign write_control   = reg_we && reg_addr == ADDR_CONTROL;
  assign write_divider   = reg_we && reg_addr == ADDR_DIVIDER;
  assign write_trim      = reg_we && reg_addr == ADDR_TRIM;
  // Control bits 3 (restart) and 4 (start locked) act once and read back 0.
  assign restart_request = write_control && reg_wdata[3];
  assign lock_request    = write_control && reg_wdata[4];
  assign force_hold      = control[1];
  assign skip_cal        = control[2];

  // Bit 7 of a pointer write restores a saved pointer with the pair left free,
  // so a loop can restart from stored cell levels without a preset.
  logic write_pointer, restore_pointer;
  assign write_pointer = reg_we && reg_addr == ADDR_POINTER && reg_wdata[6:3] == 4'd0
                         && reg_wdata[2:0] != 3'd0;
  assign restore_pointer = write_pointer && reg_wdata[7];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      control    <= 3'b001;
      divider    <= 2'd2;
      cal_target <= 8'd51;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL:    control    <= reg_wdata[2:0];
        ADDR_DIVIDER:    divider    <= reg_wdata[1:0];
        ADDR_CAL_TARGET: cal_target <= reg_wdata;
        default: ;
      endcase
    end

  // The divider output follows its register one cycle late, so a write has
  // already cleared locked when the new modulus reaches the dividers.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) div_sel <= 2'd2;
    else          div_sel <= divider;

  // SEQUENCER
  state_t      state;
  logic [7:0]  timer;
  logic [3:0]  integral_hold;
  logic [6:0]  quiet_cycles;
  logic [15:0] wide_history;
  logic [4:0]  wide_count;
  logic [4:0]  lock_recent;
  logic        pump_run, integrating, loss_seen, lockup;

  // calibration
  logic        force_up_window, force_dn_window;
  logic [4:0]  cal_code, trim_saved;
  logic [2:0]  cal_bit;
  logic        cal_final, cal_kept, cal_down;
  logic [8:0]  cal_timer;
  logic [9:0]  window_start, up_count;
  logic signed [11:0] kept_diff;
  logic [4:0]  cal_trial;
  logic [9:0]  window_count;
  logic signed [11:0] cal_diff;
  logic        cal_met;

  // lock-up check
  logic [7:0]  check_timer;
  logic [9:0]  check_start;
  logic        check_valid, top_held;

  logic [2:0]  pointer;

  assign cal_trial    = cal_final ? cal_code : cal_code | 5'(1 << cal_bit);
  assign window_count = fb_count - window_start;
  assign cal_diff     = 12'(up_count) - 12'(window_count);
  assign cal_met      = cal_diff <= $signed(12'(cal_target));

  function automatic logic out_of_band(input logic signed [11:0] diff, input logic [7:0] target);
    logic signed [12:0] error;
    error = 13'(diff) - 13'(target);
    if (error < 0) error = -error;
    return 16'(error) * 16'd8 > 16'(target);
  endfunction

  function automatic logic [7:0] saturate(input logic signed [11:0] diff);
    if (diff < 0)     return 8'd0;
    if (diff > 255)   return 8'd255;
    return diff[7:0];
  endfunction

  logic [4:0] wide_count_next;
  assign wide_count_next = wide_count + 5'(wide) - 5'(wide_history[15]);

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state           <= BIAS;
      timer           <= 8'd0;
      integral_hold   <= 4'd0;
      quiet_cycles    <= 7'd0;
      lock_recent     <= 5'd0;
      wide_history    <= 16'd0;
      wide_count      <= 5'd0;
      locked          <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
      loss_seen       <= 1'b0;
      lockup          <= 1'b0;
      trim_reg        <= 5'd16;
      count           <= 8'd0;
      cal_code        <= 5'd0;
      trim_saved      <= 5'd16;
      cal_bit         <= 3'd4;
      cal_final       <= 1'b0;
      cal_kept        <= 1'b0;
      cal_down        <= 1'b0;
      cal_timer       <= 9'd0;
      window_start    <= 10'd0;
      up_count        <= 10'd0;
      kept_diff       <= 12'sd0;
      check_timer     <= 8'd0;
      check_start     <= 10'd0;
      check_valid     <= 1'b0;
      top_held        <= 1'b0;
    end else begin
      lockup <= 1'b0;
      if (lost) loss_seen <= 1'b1;

      // every entry to RUN starts the detectors afresh
      if (state != RUN) begin
        integral_hold <= 4'(INTEGRAL_HOLD);
        quiet_cycles  <= 7'd0;
        lock_recent   <= 5'd0;
        wide_history  <= 16'd0;
        wide_count    <= 5'd0;
        // The first window opens 8 cycles into RUN, so that its count never
        // spans a restart, when the divider is held.
        check_timer   <= 8'd248;
        check_valid   <= 1'b0;
      end
      if (write_trim && state != CAL) trim_reg <= reg_wdata[4:0];

      case (state)
        IDLE: ;

        BIAS:
          if (timer == 8'(BIAS_CYCLES - 1)) state <= RUN;
          else                              timer <= timer + 8'd1;

        RESTART:
          if (timer == 8'(RESTART_CYCLES - 1)) state <= RUN;
          else                                 timer <= timer + 8'd1;

        RUN: begin
          // lock and loss of lock
          wide_history <= {wide_history[14:0], wide};
          wide_count   <= wide_count_next;
          if (wide)                                        quiet_cycles <= 7'd0;
          else if (quiet_cycles != 7'(LOCK_CYCLES))        quiet_cycles <= quiet_cycles + 7'd1;
          if (!locked && !wide && quiet_cycles == 7'(LOCK_CYCLES - 1)) locked <= 1'b1;
          if (locked && wide_count_next >= 5'(UNLOCK_WIDE)) begin
            locked      <= 1'b0;
            lock_recent <= 5'd16;
          end else if (lock_recent != 5'd0) begin
            lock_recent <= lock_recent - 5'd1;
          end

          if (integral_hold != 4'd0) integral_hold <= integral_hold - 4'd1;

          // lock-up: top band, cell 8 over Vu and the divider short a whole window
          check_timer <= check_timer + 8'd1;
          top_held    <= top_held && pointer == 3'd7 && cmp_hi[7];
          if (check_timer == 8'd0) begin
            check_start <= fb_count;
            check_valid <= 1'b1;
            top_held    <= pointer == 3'd7 && cmp_hi[7];
            if (check_valid && top_held
                && fb_count - check_start <= 10'(WINDOW - LOCKUP_SHORT)) begin
              lockup       <= 1'b1;
              locked       <= 1'b0;
              quiet_cycles <= 7'd0;
            end
          end

          // A miss out of lock is a cycle slip, and the pumps keep running.
          // A reference edge missing in lock leaves DN on for a whole period,
          // which slows the ring, so the next reference edge usually resets
          // the PFD before the divider edge can report a miss. The monitor's
          // missing edge therefore counts as a miss too, and it arrives
          // through its synchroniser after the wide cycles may have cleared
          // locked, so lock counts for 16 cycles after it is lost to wide.
          if (lost || force_hold
              || ((locked || lock_recent != 5'd0) && (miss || gap_event))) begin
            state       <= HOLD;
            timer       <= 8'd0;
            locked      <= 1'b0;
            lock_recent <= 5'd0;
          end else if (locked && !cal_done && !skip_cal && !write_divider) begin
            state       <= CAL;
            locked      <= 1'b0;
            trim_saved  <= trim_reg;
            cal_code    <= 5'd0;
            cal_bit     <= 3'd4;
            cal_final   <= 1'b0;
            cal_kept    <= 1'b0;
            cal_down    <= 1'b0;
            cal_timer   <= 9'd0;
          end
        end

        // Out of lock the ring may run well off the reference in hold, and
        // its missing edges then mean nothing, so only a loss restarts the count.
        HOLD:
          if (lost)                                          timer <= 8'd0;
          else if (timer == 8'(GOOD_EDGES - 1) && !force_hold) begin
            state     <= RESTART;
            timer     <= 8'd0;
            loss_seen <= 1'b0;
          end else if (timer != 8'(GOOD_EDGES - 1))          timer <= timer + 8'd1;

        // A single missing edge can't be told from the forced frequency
        // offset, which slips the divider against the reference, so only a
        // declared loss stops the search.
        CAL:
          if (lost || force_hold) begin
            state    <= HOLD;
            timer    <= 8'd0;
            trim_reg <= trim_saved;
          end else begin
            cal_timer <= cal_timer + 9'd1;
            if (cal_timer == 9'(CAL_SETTLE)) window_start <= fb_count;
            if (cal_timer == 9'(CAL_SETTLE + WINDOW)) begin
              cal_timer <= 9'd0;
              if (!cal_down) begin
                up_count <= window_count;
                cal_down <= 1'b1;
              end else begin
                cal_down <= 1'b0;
                count    <= saturate(cal_diff);
                if (cal_final) begin
                  trim_reg <= cal_code;
                  cal_fail <= out_of_band(cal_diff, cal_target);
                  cal_done <= 1'b1;
                  state    <= RESTART;
                  timer    <= 8'd0;
                end else begin
                  if (cal_met) begin
                    cal_code  <= cal_trial;
                    cal_kept  <= 1'b1;
                    kept_diff <= cal_diff;
                  end
                  if (cal_bit != 3'd0) begin
                    cal_bit <= cal_bit - 3'd1;
                  end else if (cal_met || cal_kept) begin
                    trim_reg <= cal_met ? cal_trial : cal_code;
                    count    <= saturate(cal_met ? cal_diff : kept_diff);
                    cal_fail <= out_of_band(cal_met ? cal_diff : kept_diff, cal_target);
                    cal_done <= 1'b1;
                    state    <= RESTART;
                    timer    <= 8'd0;
                  end else begin
                    // No trial met the target, so code 0 is measured for the result.
                    cal_final <= 1'b1;
                  end
                end
              end
            end
          end

        default: state <= IDLE;
      endcase

      // register commands, last so that they win
      if (write_divider) begin
        locked      <= 1'b0;
        lock_recent <= 5'd0;
        if (!skip_cal) cal_done <= 1'b0;
        if (state == CAL) begin
          state    <= RESTART;
          timer    <= 8'd0;
          trim_reg <= trim_saved;
        end
      end
      if (restart_request && (state == RUN || state == HOLD || state == CAL)) begin
        state  <= RESTART;
        timer  <= 8'd0;
        locked <= 1'b0;
        if (state == CAL) trim_reg <= trim_saved;
      end
      if (lock_request) begin
        state         <= RUN;
        locked        <= 1'b1;
        cal_done      <= 1'b1;
        cal_fail      <= 1'b0;
        quiet_cycles  <= 7'(LOCK_CYCLES);
        wide_history  <= 16'd0;
        wide_count    <= 5'd0;
        integral_hold <= 4'd0;
      end
      if (write_control && !reg_wdata[0]) begin
        state  <= IDLE;
        locked <= 1'b0;
      end else if (write_control && reg_wdata[0] && state == IDLE && !lock_request) begin
        state <= BIAS;
        timer <= 8'd0;
      end
    end

  // OUTPUTS OF THE SEQUENCER
  // Decoded from the state and registered, so every output is a flop or a
  // flop gated by the reference loss. They follow the state one cycle late.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      pump_run        <= 1'b0;
      integrating     <= 1'b0;
      guard           <= 1'b0;
      restart         <= 1'b1;
      hold            <= 1'b0;
      force_up_window <= 1'b0;
      force_dn_window <= 1'b0;
      trim            <= 5'd16;
    end else begin
      pump_run        <= state == RUN;
      integrating     <= state == RUN && integral_hold == 4'd0;
      guard           <= state == RUN && locked;
      restart         <= state == IDLE || state == BIAS || state == RESTART;
      hold            <= state == HOLD || state == CAL;
      force_up_window <= state == CAL && !cal_down;
      force_dn_window <= state == CAL && cal_down;
      trim            <= state == CAL ? cal_trial : trim_reg;
    end

  assign loss_ack = loss_seen;

  // CALIBRATION FORCING
  // The forced pulses last the reference's high half. The gates follow the
  // windows on the falling edge, so the AND with clk_ref cannot glitch.
  logic force_up_gate, force_dn_gate;

  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      force_up_gate <= 1'b0;
      force_dn_gate <= 1'b0;
    end else begin
      force_up_gate <= force_up_window;
      force_dn_gate <= force_dn_window;
    end

  assign force_up = force_up_gate && clk_ref && !lost_fb;
  assign force_dn = force_dn_gate && clk_ref && !lost_fb;

  // PUMP STOP
  // The reference monitor stops the pumps itself, because clk_ref has stopped.
  logic pumps_on;

  assign pump_en  = pump_run && !lost_fb;
  assign int_en   = integrating && !lost_fb;
  assign pumps_on = int_en;

  // POINTER
  logic [4:0] preset_count;
  logic [1:0] holdoff;
  logic       move_up, move_down;
  logic [2:0] pointer_next;
  logic [4:0] preset_next;

  // Cell k sits on bit k - 1, so L = p is bit p - 1 and U = p + 1 is bit p.
  assign move_up   = cmp_hi[pointer]      && pointer != 3'd7;
  assign move_down = cmp_lo[pointer - 3'd1] && pointer != 3'd1;

  always_comb begin
    pointer_next = pointer;
    preset_next  = preset_count == 5'd0 ? 5'd0 : preset_count - 5'd1;
    if (write_pointer) begin
      pointer_next = reg_wdata[2:0];
      preset_next  = restore_pointer ? 5'd0 : PRESET_CYCLES;
    end else if (lockup) begin
      pointer_next = POINTER_RESET;
      preset_next  = PRESET_CYCLES;
    end else if (lock_request) begin
      preset_next  = 5'd0;
    end else if (preset_count == 5'd0 && holdoff == 2'd0 && integrating) begin
      // Both flags at once has no defined move, so the pointer stays.
      if (move_up && !move_down)      pointer_next = pointer + 3'd1;
      else if (move_down && !move_up) pointer_next = pointer - 3'd1;
    end
  end

  logic moved;
  assign moved = pointer_next != pointer && !write_pointer && !lockup;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      pointer      <= POINTER_RESET;
      preset_count <= PRESET_CYCLES;
      holdoff      <= 2'd0;
    end else begin
      pointer      <= pointer_next;
      preset_count <= preset_next;
      if (moved)                 holdoff <= MOVE_HOLDOFF;
      else if (holdoff != 2'd0)  holdoff <= holdoff - 2'd1;
    end

  // HOLD RAMPS
  // A cell latched by a move reaches its rail through the weak hold switch.
  // While the integral pumps are stopped that switch is opened, so the cell
  // keeps its level, and the ramp time resumes with the pumps.
  logic [7:0]  ramping;
  logic [10:0] ramp_timer;

  // CELL CONTROLS
  logic [7:0] below_next, above_next, lower_next, upper_next;
  logic       keep_next;
  logic [7:0] hi_held, lo_held, keep_up, keep_down;

  // bup marks L and bdn marks U. Each cell's own knee and park flags decide
  // which of its keepers runs, so a lone tuning cell gets none. Both are off
  // through presets, writes and the holdoff after a move.
  assign keep_next = !write_pointer && preset_next == 5'd0 && pointer_next == pointer
                     && holdoff == 2'd0;

  always_comb
    for (int k = 0; k < 8; k++) begin
      below_next[k] = k + 1 < int'(pointer_next);
      above_next[k] = k + 1 > int'(pointer_next) + 1;
      lower_next[k] = k + 1 == int'(pointer_next);
      upper_next[k] = k == int'(pointer_next);
    end

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      hi_held    <= 8'b0000_1111;
      lo_held    <= 8'b1111_0000;
      keep_up    <= 8'd0;
      keep_down  <= 8'd0;
      preset     <= 1'b0;
      range_edge <= 1'b0;
      ramping    <= 8'd0;
      ramp_timer <= 11'd0;
    end else begin
      hi_held    <= below_next | (preset_next != 5'd0 ? lower_next : 8'd0);
      lo_held    <= above_next | (preset_next != 5'd0 ? upper_next : 8'd0);
      keep_up    <= keep_next ? lower_next : 8'd0;
      keep_down  <= keep_next ? upper_next : 8'd0;
      preset     <= preset_next != 5'd0;
      range_edge <= pointer_next == 3'd1 || pointer_next == 3'd7;
      if (write_pointer || lockup || preset_next != 5'd0) begin
        ramping    <= 8'd0;
        ramp_timer <= 11'd0;
      end else if (moved) begin
        ramping    <= (ramping | (pointer_next > pointer ? lower_next >> 1 : upper_next << 1))
                      & (below_next | above_next);
        ramp_timer <= 11'(RAMP_CYCLES);
      end else if (ramp_timer != 11'd0 && pumps_on) begin
        ramp_timer <= ramp_timer - 11'd1;
        if (ramp_timer == 11'd1) ramping <= 8'd0;
      end
    end

  assign cell_hi  = hi_held & ~(pumps_on ? 8'd0 : ramping);
  assign cell_lo  = lo_held & ~(pumps_on ? 8'd0 : ramping);
  assign cell_bup = pumps_on ? keep_up : 8'd0;
  assign cell_bdn = pumps_on ? keep_down : 8'd0;

  // READ PORT
  always_comb
    case (reg_addr)
      ADDR_CONTROL:    reg_rdata = {5'd0, control};
      ADDR_DIVIDER:    reg_rdata = {6'd0, divider};
      ADDR_CAL_TARGET: reg_rdata = cal_target;
      ADDR_TRIM:       reg_rdata = {3'd0, trim_reg};
      ADDR_STATUS:     reg_rdata = {2'd0, range_edge, cal_fail, cal_done, hold, ref_lost, locked};
      ADDR_POINTER:    reg_rdata = {5'd0, pointer};
      ADDR_COUNT:      reg_rdata = count;
      default:         reg_rdata = 8'd0;
    endcase

  assign ref_lost = lost_fb || loss_seen;

endmodule
