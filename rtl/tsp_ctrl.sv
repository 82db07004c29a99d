// Tempspine loop controller on clk_ref: cell pointer, presets and registers.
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

  localparam logic [2:0] ADDR_CONTROL    = 3'd0;
  localparam logic [2:0] ADDR_DIVIDER    = 3'd1;
  localparam logic [2:0] ADDR_CAL_TARGET = 3'd2;
  localparam logic [2:0] ADDR_TRIM       = 3'd3;
  localparam logic [2:0] ADDR_STATUS     = 3'd4;
  localparam logic [2:0] ADDR_POINTER    = 3'd5;
  localparam logic [2:0] ADDR_COUNT      = 3'd6;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // REGISTERS
  logic [3:0] control;    // restart, skip calibration, force hold, enable
  logic [1:0] divider;
  logic [7:0] cal_target;
  logic [4:0] trim_reg;
  logic [7:0] count;

  // Bit 7 of a pointer write restores a saved pointer with the pair left free,
  // so a loop can restart from stored cell levels without a preset.
  logic write_pointer, restore_pointer;
  assign write_pointer = reg_we && reg_addr == ADDR_POINTER && reg_wdata[6:3] == 4'd0
                         && reg_wdata[2:0] != 3'd0;
  assign restore_pointer = write_pointer && reg_wdata[7];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      control    <= 4'b0001;
      divider    <= 2'd2;
      cal_target <= 8'd51;
      trim_reg   <= 5'd16;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL:    control    <= reg_wdata[3:0];
        ADDR_DIVIDER:    divider    <= reg_wdata[1:0];
        ADDR_CAL_TARGET: cal_target <= reg_wdata;
        ADDR_TRIM:       trim_reg   <= reg_wdata[4:0];
        default: ;
      endcase
    end

  assign count = 8'd0;

  // POINTER
  logic [2:0] pointer;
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
    end else if (preset_count == 5'd0 && holdoff == 2'd0) begin
      // Both flags at once has no defined move, so the pointer stays.
      if (move_up && !move_down)      pointer_next = pointer + 3'd1;
      else if (move_down && !move_up) pointer_next = pointer - 3'd1;
    end
  end

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      pointer      <= POINTER_RESET;
      preset_count <= PRESET_CYCLES;
      holdoff      <= 2'd0;
    end else begin
      pointer      <= pointer_next;
      preset_count <= preset_next;
      if (pointer_next != pointer && !write_pointer) holdoff <= MOVE_HOLDOFF;
      else if (holdoff != 2'd0)                      holdoff <= holdoff - 2'd1;
    end

  // CELL CONTROLS
  // Decoded from the next state and registered, so the cells see flop outputs only.
  logic [7:0] below_next, above_next, lower_next, upper_next;
  logic       keep_next;

  // The differential keeper (L toward VDD, U toward ground) runs only while
  // both cells of the pair tune, so it never lands on a lone tuning cell. It
  // is off through presets, writes and the holdoff after a move.
  assign keep_next = !write_pointer && preset_next == 5'd0 && pointer_next == pointer
                     && holdoff == 2'd0 && !cmp_hi[pointer - 3'd1] && !cmp_lo[pointer];

  always_comb
    for (int k = 0; k < 8; k++) begin
      below_next[k] = k + 1 < int'(pointer_next);
      above_next[k] = k + 1 > int'(pointer_next) + 1;
      lower_next[k] = k + 1 == int'(pointer_next);
      upper_next[k] = k == int'(pointer_next);
    end

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      cell_hi    <= 8'b0000_1111;
      cell_lo    <= 8'b1111_0000;
      cell_bup   <= 8'd0;
      cell_bdn   <= 8'd0;
      preset     <= 1'b0;
      range_edge <= 1'b0;
    end else begin
      cell_hi    <= below_next | (preset_next != 5'd0 ? lower_next : 8'd0);
      cell_lo    <= above_next | (preset_next != 5'd0 ? upper_next : 8'd0);
      cell_bup   <= keep_next ? lower_next : 8'd0;
      cell_bdn   <= keep_next ? upper_next : 8'd0;
      preset     <= preset_next != 5'd0;
      range_edge <= pointer_next == 3'd1 || pointer_next == 3'd7;
    end

  // LOOP CONTROLS
  // Fixed safe values until the sequencer, calibration and detectors are in.
  assign pump_en  = 1'b1;
  assign int_en   = 1'b1;
  assign guard    = 1'b0;
  assign force_up = 1'b0;
  assign force_dn = 1'b0;
  assign restart  = 1'b0;
  assign locked   = 1'b0;
  assign ref_lost = 1'b0;
  assign hold     = 1'b0;
  assign cal_done = 1'b0;
  assign cal_fail = 1'b0;
  assign trim     = trim_reg;
  assign div_sel  = divider;

  // READ PORT
  always_comb
    case (reg_addr)
      ADDR_CONTROL:    reg_rdata = {4'd0, control};
      ADDR_DIVIDER:    reg_rdata = {6'd0, divider};
      ADDR_CAL_TARGET: reg_rdata = cal_target;
      ADDR_TRIM:       reg_rdata = {3'd0, trim_reg};
      ADDR_STATUS:     reg_rdata = {2'd0, range_edge, cal_fail, cal_done, hold, ref_lost, locked};
      ADDR_POINTER:    reg_rdata = {5'd0, pointer};
      ADDR_COUNT:      reg_rdata = count;
      default:         reg_rdata = 8'd0;
    endcase

endmodule
