`timescale 1ns/1ps

module efuse128 #(
  // trips of the extracted column over the signed-off corners
  parameter real READ_TRIP_LOW_OHMS  = 2830.0,
  parameter real READ_TRIP_HIGH_OHMS = 3470.0,
  parameter real PVR_TRIP_LOW_OHMS   = 8790.0,
  parameter real PVR_TRIP_HIGH_OHMS  = 10810.0,
  parameter real UNBLOWN_OHMS        = 275.0,
  parameter real BLOWN_OHMS          = 20000.0,

  // Supplies and power switch. VDD_OK rises at 1.351 V and falls at 1.291 V on the switch
  // bench's ramps at tt. VDD_DECIDE_VOLTS is the lowest VDD at which every read of the macro
  // bench's pattern decides at tt.
  parameter real VDD_OK_RISE_VOLTS   = 1.351,
  parameter real VDD_OK_FALL_VOLTS   = 1.291,
  parameter real VDD_DECIDE_VOLTS    = 1.06,
  parameter real INTERLOCK_VOLTS     = 0.1,
  parameter real PROGRAM_VOLTS       = 4.6,
  parameter real CLOSE_NS            = 500.0,
  parameter real OPEN_NS             = 4500.0,
  parameter real BLEED_NS            = 19000.0,

  // pin timing; RELEASE_NS is the longest time from the fall of PGM until the SL of the pulse's
  // column is under 0.1 V, 169 ns at slow and 85 C
  parameter real SHIFT_NS            = 20.0,
  parameter real DECIDE_NS           = 30.0,
  parameter real DOUT_NS             = 60.0,
  parameter real BLOW_NS             = 100.0,
  parameter real RELEASE_NS          = 170.0,

  parameter      INIT_FILE           = ""
) (
  input  logic [2:0]  RA,
  input  logic [3:0]  CA,
  input  logic        DIN,
  input  logic        PGM,
  input  logic        RD,
  input  logic        PRE,
  input  logic        BL_LOADB,
  input  logic        PVR,
  input  logic        SAEN,
  input  logic        PWSW_EN,
  output logic [15:0] DOUT,
  output logic        VDD_OK,
  output logic        VPGM_HI,
  inout  wire         VDD,
  inout  wire         VCORE,
  inout  wire         VPGM,
  inout  wire         VSS
);

  // Supply levels are variables of the model: VDD is at vdd_volts while its pin is 1, and a
  // VPGM pin driven 1 is the pad at pad_volts (0 V when driven 0, open when undriven).
  real vdd_volts = 1.8;
  real pad_volts = PROGRAM_VOLTS;

  // link of row r and column c at index 16 r + c, and whether a spoiled pulse left it part blown
  real link_ohms [128];
  bit  link_damaged [128];

  // counts
  int violations = 0;
  int strobes = 0;
  int presets = 0;
  int undecided = 0;
  int pulses = 0;

  function automatic void violation(input string what);
    violations++;
    $display("efuse128 at %t: %s", $realtime, what);
  endfunction

  // supplies
  logic core_on, pad_driven, pad_high, pad_low;
  logic vdd_above = 1'b0, strobe_starved = 1'b0;
  real  vdd_level, pad_level;

  task automatic update_supplies();
    core_on    = VCORE === 1'b1 && VSS === 1'b0;
    vdd_level  = VDD === 1'b1 ? vdd_volts : 0.0;
    pad_driven = VPGM === 1'b1 || VPGM === 1'b0;
    pad_level  = VPGM === 1'b1 ? pad_volts : 0.0;
    pad_high   = pad_driven && pad_level > vdd_level + INTERLOCK_VOLTS;
    pad_low    = pad_driven && pad_level < vdd_level - INTERLOCK_VOLTS;

    // detector with hysteresis
    if (vdd_level >= VDD_OK_RISE_VOLTS) vdd_above = 1'b1;
    else if (vdd_level < VDD_OK_FALL_VOLTS) vdd_above = 1'b0;

    // a strobe that meets VDD under VDD_DECIDE_VOLTS before its decision does not decide
    if (vdd_level < VDD_DECIDE_VOLTS) strobe_starved = 1'b1;
  endtask

  initial update_supplies();
  always @(VDD, VCORE, VSS, VPGM, vdd_volts, pad_volts) update_supplies();

  // A pad opened from above VDD leaves its charge on the rail, which the bleed removes within
  // BLEED_NS. A pad brought to the level of VDD first leaves none.
  logic trapped = 1'b0;
  logic pad_high_before = 1'b0;
  int   bleed_token = 0;

  task automatic bleed(input int token);
    #(BLEED_NS);
    if (token == bleed_token) trapped = 1'b0;
  endtask

  always @(pad_driven, pad_high) begin
    if (pad_driven) begin
      trapped = 1'b0;
      bleed_token++;
    end else if (pad_high_before) begin
      trapped = 1'b1;
      bleed_token++;
      fork
        bleed(bleed_token);
      join_none
    end
    pad_high_before = pad_high;
  end

  // detector and interlock, inverters on VCORE
  assign VDD_OK  = core_on && vdd_above;
  assign VPGM_HI = core_on && (pad_high || trapped);

  // power switch
  // nets, because a variable takes no rise and fall delays
  wire  enable, closing, holding;
  logic switch_closed = 1'b0;

  assign enable = PWSW_EN === 1'b1 && core_on && !VPGM_HI;
  assign #(CLOSE_NS, 0) closing = enable;
  assign #(0, OPEN_NS) holding = PWSW_EN === 1'b1 && core_on;

  always @(posedge closing) switch_closed = 1'b1;
  always @(negedge holding, posedge VPGM_HI, negedge core_on) switch_closed = 1'b0;

  always @(pad_low, switch_closed)
    if (pad_low && switch_closed) violation("pad held below VDD against the closed switch");

  // rail of the row and SL drivers
  typedef enum logic [1:0] {RAIL_VDD, RAIL_HIGH, RAIL_LOW, RAIL_OPEN} rail_t;

  function automatic rail_t rail();
    if (pad_high || trapped) return RAIL_HIGH;
    if (pad_low) return RAIL_LOW;
    if (pad_driven || switch_closed) return RAIL_VDD;
    return RAIL_OPEN;
  endfunction

  // links
  initial begin
    logic [15:0] rows [8];
    for (int i = 0; i < 128; i++) begin
      link_ohms[i]    = UNBLOWN_OHMS;
      link_damaged[i] = 1'b0;
    end
    if (INIT_FILE != "") begin
      for (int r = 0; r < 8; r++) rows[r] = 'x;
      $readmemh(INIT_FILE, rows);
      for (int r = 0; r < 8; r++) begin
        if (^rows[r] === 1'bx) violation($sformatf("%s has no word for row %0d", INIT_FILE, r));
        for (int c = 0; c < 16; c++) if (rows[r][c] === 1'b1) link_ohms[16 * r + c] = BLOWN_OHMS;
      end
    end
  end

  task automatic set_link(input int row, input int column, input real ohms);
    link_ohms[16 * row + column]    = ohms;
    link_damaged[16 * row + column] = 1'b0;
  endtask

  // every bit of pattern set to one is blown, the others are unblown
  task automatic preset(input logic [127:0] pattern);
    for (int i = 0; i < 128; i++) begin
      link_ohms[i]    = pattern[i] ? BLOWN_OHMS : UNBLOWN_OHMS;
      link_damaged[i] = 1'b0;
    end
  endtask

  function automatic logic [15:0] compare(input logic [2:0] row, input logic verify);
    real low, high, ohms;
    low  = verify ? PVR_TRIP_LOW_OHMS : READ_TRIP_LOW_OHMS;
    high = verify ? PVR_TRIP_HIGH_OHMS : READ_TRIP_HIGH_OHMS;
    for (int c = 0; c < 16; c++) begin
      ohms = link_ohms[16 * row + c];
      if (link_damaged[16 * row + c]) compare[c] = 1'bx;
      else if (ohms > high)           compare[c] = 1'b1;
      else if (ohms < low)            compare[c] = 1'b0;
      else                            compare[c] = 1'bx;
    end
  endfunction

  // sense amplifiers and their latches
  logic [15:0] latch = 'x;
  realtime     control_changed = 0.0, pvr_changed = 0.0, strobe_rose = -1.0, strobe_fell = -1.0e9, moved_at = 0.0;
  logic        strobe_proper = 1'b0, strobe_preset = 1'b0, strobe_unsettled = 1'b0, strobe_disturbed = 1'b0;

  assign DOUT = core_on ? latch : 16'h0000;

  always @(negedge core_on) latch = 'x;

  // A change on the edge that raises SAEN can come after the strobe has been taken, and is then
  // caught here. A change on the edge that lowers it is no disturbance.
  always @(RD, PRE, BL_LOADB, PVR, RA) begin
    control_changed = $realtime;
    if (SAEN === 1'b1 && $realtime == strobe_rose) begin
      if (strobe_proper && !strobe_unsettled)
        violation("SAEN less than SHIFT_NS after a change of RD, PRE, BL_LOADB, RA or PVR");
      strobe_unsettled = 1'b1;
      strobe_preset    = PRE === 1'b1 && RD === 1'b0 && BL_LOADB === 1'b1;
    end else if (SAEN === 1'b1 && $realtime > strobe_rose && !strobe_disturbed) begin
      strobe_disturbed = 1'b1;
      moved_at         = $realtime;
    end
  end

  // PVR and SAEN come through shifters of their own, so PVR must also hold for SHIFT_NS after a
  // preset strobe falls, or the skew could let the preset take the new level.
  always @(PVR) begin
    pvr_changed = $realtime;
    if (strobe_preset && SAEN !== 1'b1 && $realtime - strobe_fell < SHIFT_NS)
      violation("PVR moved less than SHIFT_NS after a preset");
  end

  always @(negedge SAEN) begin
    strobe_fell = $realtime;
    if (strobe_disturbed && moved_at < $realtime) violation("RD, PRE, BL_LOADB, RA or PVR moved while SAEN was high");
    if (strobe_preset && pvr_changed == $realtime) violation("PVR moved less than SHIFT_NS after a preset");
  end

  always @(posedge SAEN) begin : strobe
    logic        preset, proper;
    logic [2:0]  row;
    logic        verify;
    logic [15:0] result;

    strobes++;
    strobe_rose      = $realtime;
    strobe_disturbed = 1'b0;
    strobe_starved   = vdd_level < VDD_DECIDE_VOLTS;
    row      = RA;
    verify   = PVR;
    preset   = PRE === 1'b1 && RD === 1'b0 && BL_LOADB === 1'b1;
    proper   = RD === 1'b1 && PRE === 1'b0 && BL_LOADB === 1'b0 && ^{RA, PVR} !== 1'bx;
    strobe_preset    = preset;
    strobe_proper    = preset || proper;
    strobe_unsettled = $realtime - control_changed < SHIFT_NS;
    if (preset) begin
      presets++;
      if (PVR !== 1'b0 && PVR !== 1'b1) violation("preset with PVR unknown");
    end else if (!proper) begin
      violation($sformatf("SAEN outside a read or a preset (RD %b PRE %b BL_LOADB %b)", RD, PRE, BL_LOADB));
    end
    if (strobe_proper && strobe_unsettled)
      violation("SAEN less than SHIFT_NS after a change of RD, PRE, BL_LOADB, RA or PVR");
    if (PGM !== 1'b0) violation("SAEN during a program pulse");

    #(DECIDE_NS);
    if (SAEN !== 1'b1) violation("SAEN shorter than DECIDE_NS");

    // During precharge the comparators stay idle and the preset devices drive every latch to PVR.
    // In a read, a rail above VDD keeps the legs under the comparator's threshold, and so does a
    // VDD under VDD_DECIDE_VOLTS: the latch then holds its preset or its older value.
    if (preset) begin
      result = {16{verify}};
      if (!core_on || VDD !== 1'b1 || SAEN !== 1'b1 || strobe_unsettled || strobe_disturbed) result = 'x;
    end else begin
      case (rail())
        RAIL_HIGH: result = latch;
        RAIL_LOW:  result = 16'hffff;
        RAIL_VDD:  result = compare(row, verify);
        default:   result = 'x;
      endcase
      if (strobe_starved) result = latch;
      if (!core_on || !proper || strobe_unsettled || SAEN !== 1'b1 || strobe_disturbed) result = 'x;
      if (rail() != RAIL_VDD || strobe_starved || ^result === 1'bx) undecided++;
    end
    latch <= #(DOUT_NS - DECIDE_NS) result;
  end

  // program pulses
  realtime     address_changed = 0.0, pulse_start = 0.0, pulse_end = -1.0e9;
  logic [6:0]  pulse_link, released_link;
  logic        pulse_data, pulse_armed, pulse_spoiled, released_data = 1'b0;

  function automatic logic powered();
    return core_on && pad_driven && pad_level >= PROGRAM_VOLTS;
  endfunction

  always @(RA, CA, DIN) begin
    if (PGM === 1'b1) begin
      violation("RA, CA or DIN moved during PGM");
      if (pulse_armed || powered()) begin
        pulse_spoiled = 1'b1;
        if (^{RA, CA} !== 1'bx && DIN === 1'b1) link_damaged[{RA, CA}] = 1'b1;
      end
    end else if ($realtime - pulse_end < SHIFT_NS) begin
      violation("RA, CA or DIN moved less than SHIFT_NS after PGM fell");
    end
    address_changed = $realtime;
  end

  // a pulse runs from PGM at 1 to PGM at anything else, so a PGM leaving x in reset starts none
  logic pgm_before = 1'b0;

  always @(PGM) begin
    if (PGM === 1'b1 && pgm_before !== 1'b1) start_pulse();
    else if (PGM !== 1'b1 && pgm_before === 1'b1) end_pulse();
    pgm_before = PGM;
  end

  task automatic start_pulse();
    pulses++;
    pulse_start   = $realtime;
    pulse_link    = {RA, CA};
    pulse_data    = DIN;
    pulse_armed   = powered() && DIN === 1'b1;
    // a pad above VDD but under the program level may leave a link partly blown
    pulse_spoiled = pad_high && (^{RA, CA, DIN} === 1'bx || (!powered() && DIN === 1'b1));
    if ($realtime - address_changed < SHIFT_NS) violation("PGM less than SHIFT_NS after RA, CA or DIN");
    // SL of the last pulse's column stays at VPGM for RELEASE_NS after PGM falls, so a word line
    // of another row that rises sooner stresses the link of its row in that column
    if (released_data === 1'b1 && $realtime - pulse_end < RELEASE_NS && RA !== released_link[6:4]) begin
      violation("PGM less than RELEASE_NS after a pulse on another row");
      if (powered() && ^RA !== 1'bx) link_damaged[{RA, released_link[3:0]}] = 1'b1;
    end
    if (PWSW_EN !== 1'b0) violation("PGM with PWSW_EN high");
    if (RD !== 1'b0 || PRE !== 1'b1 || BL_LOADB !== 1'b1 || SAEN !== 1'b0)
      violation("PGM during a read");
  endtask

  always @(posedge PWSW_EN, posedge RD) if (PGM === 1'b1) violation("PWSW_EN or RD rose during PGM");

  always @(pad_driven, pad_level, core_on)
    if (PGM === 1'b1 && pulse_armed && !powered()) pulse_spoiled = 1'b1;

  task automatic end_pulse();
    pulse_end     = $realtime;
    released_link = pulse_link;
    released_data = pulse_data;
    if (pulse_data === 1'b1 && (pulse_armed || pulse_spoiled) && ^pulse_link !== 1'bx) begin
      if (pulse_armed && !pulse_spoiled && $realtime - pulse_start >= BLOW_NS) begin
        link_ohms[pulse_link]    = BLOWN_OHMS;
        link_damaged[pulse_link] = 1'b0;
      end else begin
        link_damaged[pulse_link] = 1'b1;
      end
    end
    pulse_armed = 1'b0;
  endtask

endmodule
