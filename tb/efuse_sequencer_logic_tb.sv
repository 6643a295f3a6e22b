`timescale 1ns/1ps

module efuse_sequencer_logic_tb;

  localparam real PERIOD     = 50.0;
  localparam real GOOD_VOLTS = 1.62;
  localparam real DRIFT_OHMS = 6000.0;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         vdd_good = 1'b0;
  logic         test_pvr_read = 1'b0, test_din = 1'b0, test_pgm_en = 1'b0, test_pgm = 1'b0;
  logic [2:0]   test_row = 3'd0;
  logic [3:0]   test_col = 4'd0;
  wire          vdd_ok, vpgm_hi;
  wire  [15:0]  dout;
  wire          pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din;
  wire  [2:0]   ra;
  wire  [3:0]   ca;
  wire  [15:0]  test_data;
  wire          test_valid;
  wire  [127:0] trim;
  wire          ready, busy, load_error;

  always #(PERIOD / 2) clk = ~clk;

  efuse_sequencer sequencer (.*);

  // macro with its supplies; the pad is open unless the tester drives it
  logic pad = 1'bz;
  wire  vdd_rail, vcore_rail, vss_rail, vpgm_pad;

  assign vdd_rail   = 1'b1;
  assign vcore_rail = 1'b1;
  assign vss_rail   = 1'b0;
  assign vpgm_pad   = pad;

  efuse128 macro (
    .RA(ra), .CA(ca), .DIN(din), .PGM(pgm), .RD(rd), .PRE(pre), .BL_LOADB(bl_loadb), .PVR(pvr), .SAEN(saen),
    .PWSW_EN(pwsw_en), .DOUT(dout), .VDD_OK(vdd_ok), .VPGM_HI(vpgm_hi),
    .VDD(vdd_rail), .VCORE(vcore_rail), .VPGM(vpgm_pad), .VSS(vss_rail));

  // checks
  int checks = 0, failed_checks = 0, monitor_faults = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failed_checks++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic fault(input string what);
    monitor_faults++;
    $display("MONITOR at %t: %s", $realtime, what);
  endtask

  // reduction xor, because this Icarus gives 1 for $isunknown of a known concatenation
  function automatic bit unknown(input logic [255:0] value);
    unknown = ^value === 1'bx;
  endfunction

  // links as the tester believes them: blown, and blown but drifted to DRIFT_OHMS
  logic [127:0] blown = '0, drifted = '0;

  function automatic logic [15:0] read_row(input int row);
    return blown[16 * row +: 16];
  endfunction

  function automatic logic [15:0] verify_row(input int row);
    return blown[16 * row +: 16] & ~drifted[16 * row +: 16];
  endfunction

  task automatic set_vdd(input real volts, input bit power_good_follows = 1'b1);
    macro.vdd_volts = volts;
    if (power_good_follows) vdd_good = volts >= GOOD_VOLTS;
  endtask

  // interlock, at every change
  always @(pwsw_en, vpgm_hi, test_pgm_en) begin
    #0.001;
    if (pwsw_en === 1'b1 && (vpgm_hi !== 1'b0 || test_pgm_en !== 1'b0))
      fault($sformatf("pwsw_en high with vpgm_hi %b test_pgm_en %b", vpgm_hi, test_pgm_en));
  end

  // cycle monitor, 1 ns after each rising edge
  localparam logic [3:0] IDLE_CONTROLS = 4'b1010;

  int          read_step = -1, switch_cycles = 0, start_switch_cycles = 0;
  int          load_reads = 0, rows_loaded = 0, repeats = 0, disagreements = 0, load_row_last = -1;
  int          cycle_count = 0, test_pgm_cycle = 0, test_pgm_end_cycle = 0, pgm_fall_cycle = -1000;
  logic        test_pgm_last = 1'b0;
  logic [2:0]  reading_row, next_row, asked_row = 3'd0, asked_before = 3'd0, asked_at_start = 3'd0;
  logic [2:0]  row_first = 3'd0, row_second = 3'd0, taken_row = 3'd0;
  logic        request_first = 1'b0, request_second = 1'b0, request_last = 1'b0, taking = 1'b0;
  logic        reading_preset, reading_pvr, next_preset, error_at_start;
  logic [15:0] reading_word, first_word, row_before, data_before;
  bit          back_to_back = 0, continues = 0, load_done = 0, after_read = 0, error_late = 0;
  logic        error_expected = 1'b0, ready_last = 1'b0;
  string       error_message;
  int          pgm_rises = 0;
  logic        pgm_last = 1'b0, pvr_last = 1'b0;
  logic [2:0]  ra_last = 3'd0;
  logic [3:0]  controls_last = IDLE_CONTROLS;

  // {vdd_ok, vdd_good, vpgm_hi, test_pgm_en} through a copy of the sequencer's synchroniser
  logic [3:0]  supply_first = 4'b0000, supply_second = 4'b0000;

  // cycle 0 has the idle controls, so a read is seen from its preset strobe in cycle 1
  function automatic logic [3:0] expected_controls(input int step);
    case (step)
      1:       return 4'b1011;
      2:       return 4'b0010;
      3, 6:    return 4'b0100;
      4, 5:    return 4'b0101;
      default: return IDLE_CONTROLS;
    endcase
  endfunction

  function automatic logic [15:0] trim_row(input logic [2:0] row);
    return trim[16 * row +: 16];
  endfunction

  // A read is taken up at its preset strobe. Its cycle 0 was the sample before, so a read that
  // follows another at once starts right after the capture, and ra must have been set in cycle 0.
  task automatic start_read();
    read_step           = 1;
    reading_row         = ra;
    reading_preset      = pvr;
    reading_pvr         = 1'bx;
    back_to_back        = after_read;
    start_switch_cycles = switch_cycles - 1;
    error_at_start      = load_error;
    asked_at_start      = asked_before;
    row_before          = trim_row(ra);
    data_before         = test_data;
    if (ra !== ra_last) fault($sformatf("ra %0d at the preset strobe, %0d in cycle 0", ra, ra_last));
  endtask

  // cycle 3 gives the mode, and with it the place of the read in a load
  task automatic classify_read();
    reading_pvr = pvr;
    if (pvr) begin
      if (reading_preset !== 1'b0) fault("verify preset to one");
      if (back_to_back) fault("verify straight after another read");
      if (start_switch_cycles < 40) fault($sformatf("verify %0d cycles after pwsw_en rose", start_switch_cycles));
      if (reading_row !== asked_at_start)
        fault($sformatf("verify of row %0d where row %0d was asked for", reading_row, asked_at_start));
      return;
    end
    load_reads++;
    if (!back_to_back) begin
      if (reading_row !== 3'd0 || reading_preset !== 1'b0)
        fault($sformatf("load starts at row %0d with preset %b", reading_row, reading_preset));
      if (start_switch_cycles < 40) fault($sformatf("load %0d cycles after pwsw_en rose", start_switch_cycles));
      if (error_at_start !== 1'b0) fault("load_error not cleared when a load starts");
      disagreements  = 0;
      error_expected = 1'b0;
      load_row_last  = -1;
    end else if (!continues) begin
      fault("load read straight after a verify or a stopped read");
    end else if (reading_row !== next_row || reading_preset !== next_preset) begin
      fault($sformatf("load reads row %0d with preset %b where row %0d with preset %b was due", reading_row,
                      reading_preset, next_row, next_preset));
    end
  endtask

  // The edge after cycle 6 captures, unless the supplies or program mode, as the sequencer saw
  // them through its synchroniser, stop the read on that edge. A load that goes on starts its next
  // read at once, and two agreeing reads of row 7 raise ready.
  task automatic finish_read();
    bit going_on, agree;
    going_on  = supply_second[3:1] === 3'b110 && supply_second[0] === 1'b0;
    continues = 0;
    if (reading_pvr === 1'b1) begin
      if (going_on && test_data !== reading_word)
        fault($sformatf("verify captured %h, the read gave %h", test_data, reading_word));
      if (!going_on && test_data !== data_before) fault("stopped verify captured");
      return;
    end
    if (trim_row(reading_row) !== row_before && (!going_on || reading_preset !== 1'b1))
      fault($sformatf("row %0d written by a %s", reading_row, going_on ? "first read" : "stopped read"));
    if (!going_on) return;
    if (reading_preset === 1'b0) begin
      first_word  = reading_word;
      continues   = 1;
      next_row    = reading_row;
      next_preset = 1'b1;
      return;
    end
    agree = !unknown(first_word) && !unknown(reading_word) && first_word == reading_word;
    if (agree) begin
      if (trim_row(reading_row) !== reading_word)
        fault($sformatf("row %0d not written though both reads gave %h", reading_row, reading_word));
      rows_loaded++;
      disagreements = 0;
      load_row_last = reading_row;
      continues     = reading_row != 3'd7;
      next_row      = reading_row + 3'd1;
      next_preset   = 1'b0;
      load_done     = reading_row == 3'd7;
    end else begin
      if (trim_row(reading_row) !== row_before)
        fault($sformatf("row %0d written though its reads gave %h and %h", reading_row, first_word, reading_word));
      repeats++;
      disagreements++;
      if (disagreements >= 4) error_expected = 1'b1;
      continues   = 1;
      next_row    = reading_row;
      next_preset = 1'b0;
    end
  endtask

  always @(posedge clk) begin : monitor
    logic [3:0] controls;
    bit         finished;
    #1;
    controls = {pre, rd, bl_loadb, saen};
    finished = 0;
    if (rst_n === 1'b1) begin

      // static rules
      if (unknown({pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din, ra, ca, ready, busy, test_valid, load_error}))
        fault("unknown control or status");
      if (pgm && (rd || pwsw_en || !pre || !bl_loadb || saen)) fault("pgm during a read or with pwsw_en high");
      if (saen && !(rd && !bl_loadb && !pre) && !(pre && !rd && bl_loadb)) fault("saen outside a read or a preset");
      if (rd && pre) fault("rd with pre high");

      // A preset strobe needs a full cycle of precharge with rd low and bl_loadb high before it,
      // so that BL and REF are at VSS, and pvr steady from that cycle to the one after the strobe.
      if (controls_last === expected_controls(1) && pvr !== pvr_last) fault("pvr moved as the preset strobe fell");
      if (controls === expected_controls(1)) begin
        if (controls_last !== IDLE_CONTROLS)
          fault($sformatf("preset strobe after controls %b, not after a cycle of precharge", controls_last));
        if (pvr !== pvr_last) fault("pvr moved as the preset strobe rose");
      end

      // seven-cycle reads
      load_done = 0;
      if (read_step == 6) begin
        finish_read();
        finished  = 1;
        read_step = -1;
      end else if (read_step >= 1) begin
        read_step++;
        if (controls !== expected_controls(read_step)) begin
          if (controls !== IDLE_CONTROLS) fault($sformatf("read step %0d controls %b", read_step, controls));
          continues = 0;
          read_step = -1;
        end else begin
          if (ra !== reading_row) fault("address moved during a read");
          if (read_step == 3) classify_read();
          else if (read_step > 3 && pvr !== reading_pvr) fault("mode moved during a read");
          if (read_step == 6) reading_word = dout;
        end
      end
      if (read_step < 0) begin
        if (controls === expected_controls(1)) start_read();
        else if (controls !== IDLE_CONTROLS) fault($sformatf("controls %b outside a read", controls));
      end
      switch_cycles = pwsw_en ? switch_cycles + 1 : 0;

      // The request and its row pass the sequencer's two-stage synchroniser, and the request is
      // taken on the edge after its rise comes out. A read that starts on that edge still belongs
      // to the request before, so asked_row moves after the read checks, and asked_before keeps it
      // for the preset strobe that follows.
      asked_before = asked_row;
      if (taking) asked_row = taken_row;
      request_last   = request_second;
      request_second = request_first;
      row_second     = row_first;
      request_first  = test_pvr_read;
      row_first      = test_row;
      taking         = request_second && !request_last;
      taken_row      = row_second;
      supply_second  = supply_first;
      supply_first   = {vdd_ok, vdd_good, vpgm_hi, test_pgm_en};

      // load_error and ready against the load. A load clears load_error on the edge that starts
      // its cycle 0, and the monitor knows the read for a load only in cycle 3, so each sample is
      // judged one cycle late and cycles 0 to 2 of a read after a pause are not judged.
      if (read_step == 1 && !back_to_back) error_late = 0;
      if (error_late) fault(error_message);
      error_late = load_error !== error_expected && !((read_step == 1 || read_step == 2) && !back_to_back);
      error_message = $sformatf("load_error %b after %0d disagreements", load_error, disagreements);
      if (ready && !ready_last && !load_done) fault("ready rose without the load of row 7");

      // pgm follows test_pgm two to three cycles late, or rises as the rest of six cycles low
      // after the last pulse ends when test_pgm rose in that rest
      cycle_count++;
      if (test_pgm && !test_pgm_last) test_pgm_cycle = cycle_count;
      if (!test_pgm && test_pgm_last) test_pgm_end_cycle = cycle_count;
      if (pgm && !pgm_last) begin
        pgm_rises++;
        if (cycle_count - pgm_fall_cycle < 6)
          fault($sformatf("pgm rose %0d cycles after it fell", cycle_count - pgm_fall_cycle));
        else if ((cycle_count - test_pgm_cycle < 2 || cycle_count - test_pgm_cycle > 3) &&
                 !(cycle_count - pgm_fall_cycle == 6 && cycle_count - test_pgm_cycle > 3))
          fault($sformatf("pgm rose %0d cycles after test_pgm", cycle_count - test_pgm_cycle));
      end
      if (!pgm && pgm_last) pgm_fall_cycle = cycle_count;
      if (!pgm && pgm_last && test_pgm_end_cycle > test_pgm_cycle &&
          (cycle_count - test_pgm_end_cycle < 2 || cycle_count - test_pgm_end_cycle > 3))
        fault($sformatf("pgm fell %0d cycles after test_pgm", cycle_count - test_pgm_end_cycle));
    end
    after_read    = finished;
    controls_last = controls;
    pvr_last      = pvr;
    ra_last       = ra;
    pgm_last      = pgm;
    test_pgm_last = test_pgm;
    ready_last    = ready;
  end

  // every row written into trim is the row that the links read in read mode
  logic [127:0] trim_seen = '0;

  always @(trim) begin
    if (rst_n === 1'b1)
      for (int r = 0; r < 8; r++)
        if (trim[16 * r +: 16] !== trim_seen[16 * r +: 16] && trim[16 * r +: 16] !== read_row(r))
          fault($sformatf("trim row %0d written %h, links read %h", r, trim[16 * r +: 16], read_row(r)));
    trim_seen = trim;
  end

  // Every verify answer is the row asked for, read in program-verify mode. Where no strobe can
  // decide, the preset makes it not blown.
  int answers = 0;
  bit starved = 0;

  always @(posedge test_valid) begin
    answers++;
    #0.001;
    if (test_data !== (starved ? 16'h0000 : verify_row(asked_row)))
      fault($sformatf("verify of row %0d answered %h, links verify %h%s", asked_row, test_data, verify_row(asked_row),
                      starved ? " with VDD under the decision level" : ""));
  end

  // stimulus helpers, each change 2 ns after a rising edge
  int waited;

  `define WAIT_UNTIL(condition, limit) \
    begin \
      waited = 0; \
      while (!(condition) && waited < (limit)) begin @(posedge clk); #2; waited++; end \
    end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic pvr_request(input logic [2:0] row);
    test_row = row;
    cycles(1);
    test_pvr_read = 1'b1;
    cycles(1);
    test_pvr_read = 1'b0;
  endtask

  task automatic program_pulse(input logic [2:0] row, input logic [3:0] column, input logic data, input real width = 1000.0);
    test_row = row;
    test_col = column;
    test_din = data;
    cycles(4);
    test_pgm = 1'b1;
    #(width);
    test_pgm = 1'b0;

    // the tester moves on at once, while pgm still runs behind its synchroniser
    test_row = ~row;
    test_col = ~column;
    test_din = ~data;
    cycles(4);
  endtask

  // pulses with the pad at its program level blow the links with data 1
  task automatic program_links(input logic [2:0] row, input logic [3:0] column, input logic data);
    program_pulse(row, column, data);
    if (data) blown[16 * row + column] = 1'b1;
  endtask

  // two pulses with data one and test_pgm low at two clock edges between them, the fewest at
  // which the sequencer takes a new address
  task automatic program_back_to_back(input logic [2:0] row_a, input logic [3:0] column_a,
                                      input logic [2:0] row_b, input logic [3:0] column_b);
    test_row = row_a;
    test_col = column_a;
    test_din = 1'b1;
    cycles(4);
    test_pgm = 1'b1;
    #1000;
    cycles(1);
    test_pgm = 1'b0;
    #8;
    test_row = row_b;
    test_col = column_b;
    cycles(2);
    test_pgm = 1'b1;
    #1000;
    test_pgm = 1'b0;
    test_row = ~row_b;
    test_col = ~column_b;
    test_din = 1'b0;
    cycles(4);
    blown[16 * row_a + column_a] = 1'b1;
    blown[16 * row_b + column_b] = 1'b1;
  endtask

  task automatic wait_loaded(input string what, input int limit = 300);
    `WAIT_UNTIL(ready === 1'b1 && busy === 1'b0, limit)
    check(ready === 1'b1 && busy === 1'b0, {"sequencer idle and loaded ", what});
    check(trim === blown, $sformatf("trim against the links %s (%0d bits differ)", what, $countones(trim ^ blown)));
  endtask

  task automatic restart_load();
    set_vdd(1.45);
    cycles(4);
    set_vdd(1.8);
    `WAIT_UNTIL(pwsw_en === 1'b1, 20)
  endtask

  function automatic bit links_match();
    for (int i = 0; i < 128; i++) begin
      if (macro.link_damaged[i]) return 1'b0;
      if ((macro.link_ohms[i] > 10000.0) !== (blown[i] && !drifted[i])) return 1'b0;
    end
    return 1'b1;
  endfunction

  // links of another part, so that every row of the next load differs from trim
  task automatic new_part(input int seed);
    for (int r = 0; r < 8; r++)
      blown[16 * r +: 16] = 16'ha5c3 ^ (16'h1357 * (r + 1)) ^ (16'h8001 << r) ^ 16'(16'h2f1d * seed);
    drifted = '0;
    macro.preset(blown);
  endtask

  // Waits for a step of the read of row with the given preset. The monitor sees cycle 0 only as
  // the cycle after the read before, or 40 cycles after pwsw_en for the first read of a load.
  task automatic wait_read_step(input int row, input logic preset, input int step);
    if (step > 0) `WAIT_UNTIL(read_step == step && reading_row == row && reading_preset === preset, 300)
    else if (preset) `WAIT_UNTIL(read_step == 6 && reading_row == row && reading_preset === 1'b0, 300)
    else if (row > 0) `WAIT_UNTIL(read_step == 6 && reading_row == row - 1 && reading_preset === 1'b1, 300)
    else `WAIT_UNTIL(switch_cycles == 40, 300)
    if (step == 0) cycles(1);
  endtask

  function automatic bit at_read_step(input int row, input logic preset, input int step);
    if (step > 0) return read_step == step && reading_row == row && reading_preset === preset;
    return read_step < 0 && {pre, rd, bl_loadb, saen} === IDLE_CONTROLS && ra === row && pvr === preset;
  endfunction

  // test-port requests that a load must meet
  localparam int VERIFY_REQUEST = 0, PROGRAM_MODE = 1, PROGRAM_REQUEST = 2, STRAY_PULSE = 3, PORT_MOVES = 4;
  localparam int PAD_DRIVEN = 5;

  task automatic request_during_load(input int row, input int kind);
    int at_step, rows_before, answers_before, pulses_before;
    logic at_preset;
    string what;

    at_step   = (row + 2 * kind) % 7;
    at_preset = 1'((row + kind) % 2);
    what = $sformatf("(request %0d at row %0d step %0d of read %0d of the load)", kind, row, at_step, at_preset);
    new_part(1 + 5 * row + kind);
    restart_load();
    wait_read_step(row, at_preset, at_step);
    check(at_read_step(row, at_preset, at_step), {"load reached its row ", what});
    answers_before = answers;
    pulses_before  = pgm_rises;

    case (kind)
      VERIFY_REQUEST: begin
        rows_before = rows_loaded;
        pvr_request((row + 3) % 8);
        cycles(4);
        check(busy === 1'b1 && test_valid === 1'b0, {"verify held while the load runs ", what});
        wait_loaded(what);
        check(rows_loaded == rows_before + 8 - row, {"load ran on through the request ", what});
        `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 40)
        check(answers == answers_before + 1 && test_valid === 1'b1, {"verify answered after the load ", what});
      end

      PROGRAM_MODE: begin
        test_pgm_en = 1'b1;
        #1;
        check(pwsw_en === 1'b0, {"program mode opens the switch at once ", what});
        cycles(4);
        check(pre === 1'b1 && rd === 1'b0 && saen === 1'b0 && pwsw_en === 1'b0, {"no read in program mode ", what});
        cycles(10);
        test_pgm_en = 1'b0;
        wait_loaded(what);
        check(pgm_rises == pulses_before, {"no pulse without test_pgm ", what});
      end

      PROGRAM_REQUEST: begin
        test_pgm_en = 1'b1;
        program_pulse(3'(row), 4'(15 - row), 1'b1, 500.0);
        test_pgm_en = 1'b0;
        check(pgm_rises == pulses_before, {"no pulse in program mode with the pad open ", what});
        wait_loaded(what);
        check(links_match(), {"links unchanged ", what});
      end

      STRAY_PULSE: begin
        rows_before = rows_loaded;
        program_pulse(3'(row), 4'(row), 1'b1, 500.0);
        wait_loaded(what);
        check(pgm_rises == pulses_before, {"test_pgm ignored outside program mode ", what});
        check(rows_loaded == rows_before + 8 - row, {"load ran on through test_pgm ", what});
      end

      PORT_MOVES: begin
        rows_before = rows_loaded;
        for (int i = 0; i < 12; i++) begin
          test_row = 3'(i * 5);
          test_col = 4'(i * 7);
          test_din = i[0];
          cycles(1);
        end
        wait_loaded(what);
        check(rows_loaded == rows_before + 8 - row, {"load ran on through the test port ", what});
      end

      // a tester that drives the pad without program mode, then releases it at the level of VDD
      PAD_DRIVEN: begin
        pad = 1'b1;
        #1;
        check(pwsw_en === 1'b0 && vpgm_hi === 1'b1, {"the pad opens the switch at once ", what});
        cycles(6);
        check(ready === 1'b0 && pre === 1'b1 && rd === 1'b0 && saen === 1'b0, {"no read with the pad driven ", what});
        cycles(20);
        macro.pad_volts = macro.vdd_volts;
        #500;
        pad = 1'bz;
        macro.pad_volts = 4.6;
        wait_loaded(what);
      end
    endcase
  endtask

  int strobes_before, undecided_before, count_before, answers_before;
  logic [127:0] trim_before;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // blown links at power-up
    new_part(0);

    // reset, then VDD ramps up in 50 mV steps
    set_vdd(0.0);
    cycles(3);
    rst_n = 1'b1;
    cycles(10);
    check(!unknown({pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din, ra, ca, test_data, test_valid, trim, ready, busy,
                    load_error}),
          "no unknown output after reset");
    for (int level = 1; level <= 36; level++) begin
      set_vdd(0.05 * level);
      #200;
      if (macro.vdd_volts < GOOD_VOLTS)
        check(pwsw_en === 1'b0 && macro.strobes == 0,
              $sformatf("no load at VDD %.2f V (vdd_ok %b)", macro.vdd_volts, vdd_ok));
    end
    check(vdd_ok === 1'b1 && vdd_good === 1'b1, "supplies good at the top of the ramp");
    wait_loaded("after power-up");
    check(rows_loaded == 8 && load_reads == 16 && macro.undecided == 0 && load_error === 1'b0,
          $sformatf("power-up load: %0d rows in %0d reads, %0d undecided strobes", rows_loaded, load_reads,
                    macro.undecided));

    // VDD_OK dip during the load, with a power-good that filters it
    set_vdd(1.0);
    cycles(4);
    set_vdd(1.8);
    `WAIT_UNTIL(read_step == 2 && reading_row == 3, 200)
    set_vdd(1.0, 1'b0);
    check(vdd_good === 1'b1, "power-good held through the short dip");
    `WAIT_UNTIL(pwsw_en === 1'b0, 6)
    check(pwsw_en === 1'b0 && waited <= 4, $sformatf("pwsw_en falls %0d cycles after vdd_ok", waited));
    cycles(2);
    check(ready === 1'b0 && pre === 1'b1 && rd === 1'b0 && load_row_last < 7, "load stopped by the vdd_ok dip");
    count_before = rows_loaded;
    cycles(8);
    set_vdd(1.8, 1'b0);
    wait_loaded("after the vdd_ok dip");
    check(rows_loaded == count_before + 8, $sformatf("%0d rows read after the vdd_ok dip", rows_loaded - count_before));

    // power-good dip during the load, with VDD_OK high through it
    restart_load();
    `WAIT_UNTIL(read_step == 3 && reading_row == 5, 200)
    set_vdd(1.45);
    cycles(1);
    check(vdd_ok === 1'b1 && vdd_good === 1'b0, "vdd_ok high at 1.45 V, power-good low");
    `WAIT_UNTIL(pwsw_en === 1'b0, 6)
    check(pwsw_en === 1'b0 && waited <= 4, $sformatf("pwsw_en falls %0d cycles after vdd_good", waited));
    count_before = rows_loaded;
    cycles(20);
    check(ready === 1'b0 && busy === 1'b0 && pwsw_en === 1'b0, "sequencer waits while VDD is under the power-good level");
    set_vdd(1.8);
    wait_loaded("after the power-good dip");
    check(rows_loaded == count_before + 8, $sformatf("%0d rows read after the power-good dip", rows_loaded - count_before));

    // power-good dip during the settle
    restart_load();
    cycles(20);
    strobes_before = macro.strobes;
    set_vdd(1.45);
    `WAIT_UNTIL(pwsw_en === 1'b0, 6)
    check(pwsw_en === 1'b0 && waited <= 4, $sformatf("pwsw_en falls %0d cycles after vdd_good in the settle", waited));
    cycles(40);
    check(macro.strobes == strobes_before, "no read while VDD is under the power-good level");
    set_vdd(1.8);
    wait_loaded("after a dip in the settle");

    // dips during a verify read: the read is made again once the supplies are back
    for (int dip = 0; dip < 2; dip++) begin
      count_before = answers;
      pvr_request(3'(6 - dip));
      `WAIT_UNTIL(read_step == 3 + dip && reading_pvr === 1'b1, 20)
      check(read_step == 3 + dip && reading_pvr === 1'b1, $sformatf("verify read under way for dip %0d", dip));
      if (dip == 0) set_vdd(1.0, 1'b0);
      else set_vdd(1.45);
      cycles(10);
      check(pwsw_en === 1'b0 && busy === 1'b1 && test_valid === 1'b0 && answers == count_before,
            $sformatf("verify stopped and held by dip %0d", dip));
      set_vdd(1.8);
      wait_loaded($sformatf("after dip %0d in a verify read", dip));
      `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 20)
      check(answers == count_before + 1 && test_valid === 1'b1, $sformatf("stopped verify answered after dip %0d", dip));
    end

    // drifted link: one blown bit of row 2 drifts to 6 kOhm
    macro.set_link(2, 6, DRIFT_OHMS);
    drifted[16 * 2 + 6] = 1'b1;
    check(blown[16 * 2 + 6] === 1'b1, "the drifted bit is a blown one");
    pvr_request(3'd2);
    cycles(4);
    `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 20)
    check(test_valid === 1'b1 && test_data[6] === 1'b0 && test_data === verify_row(2),
          $sformatf("drifted bit fails its verify (row 2 verify %h)", test_data));
    restart_load();
    wait_loaded("with the drifted bit");
    check(trim[16 * 2 + 6] === 1'b1, "drifted bit still reads one in read mode");

    // wafer test: program mode, then the pad, then pulses
    strobes_before   = macro.strobes;
    undecided_before = macro.undecided;
    count_before     = pgm_rises;
    test_pgm_en = 1'b1;
    #1;
    check(pwsw_en === 1'b0, "program mode opens the switch at once");
    #5000;
    check(ready === 1'b1 && macro.switch_closed === 1'b0, "switch open and ready kept before the pad is driven");
    pad = 1'b1;
    #1;
    check(vpgm_hi === 1'b1, "vpgm_hi with the pad driven");
    cycles(4);
    check(ready === 1'b0, "ready falls with vpgm_hi");
    program_links(3'd1, 4'd7, 1'b1);
    program_links(3'd1, 4'd10, 1'b0);
    program_links(3'd6, 4'd15, 1'b1);
    program_links(3'd0, 4'd1, 1'b1);
    program_links(3'd7, 4'd14, 1'b1);
    program_links(3'd4, 4'd9, 1'b0);
    check(pgm_rises == count_before + 6, $sformatf("%0d pulses for 6 requests", pgm_rises - count_before));
    check(links_match(), "pulses blew exactly the links with data one");
    count_before = pgm_rises;
    program_back_to_back(3'd2, 4'd3, 3'd5, 4'd12);
    check(pgm_rises == count_before + 2, $sformatf("%0d pulses for 2 requests back to back", pgm_rises - count_before));
    check(links_match(), "back-to-back pulses blew exactly their two links");

    // a verify asked for with the pad driven waits for its release
    pvr_request(3'd1);
    cycles(60);
    check(busy === 1'b1 && test_valid === 1'b0 && macro.strobes == strobes_before, "verify held while the pad is driven");
    test_pgm_en = 1'b0;
    cycles(60);
    check(busy === 1'b1 && test_valid === 1'b0 && macro.strobes == strobes_before && pwsw_en === 1'b0,
          "verify held with the pad driven after program mode");

    // pad released at the level of VDD, then opened
    macro.pad_volts = macro.vdd_volts;
    #1;
    check(vpgm_hi === 1'b0, "vpgm_hi falls with the pad at VDD");
    #1000;
    pad = 1'bz;
    macro.pad_volts = 4.6;
    wait_loaded("after wafer-test programming");
    `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 20)
    check(test_valid === 1'b1 && test_data === verify_row(1), "held verify answered once the pad is released");
    check(macro.undecided == undecided_before, $sformatf("%0d strobes could not decide at wafer test",
          macro.undecided - undecided_before));

    // pad opened from 4.6 V: the rail bleeds down before the sequencer may read
    test_pgm_en = 1'b1;
    #5000;
    pad = 1'b1;
    program_links(3'd3, 4'd12, 1'b1);
    test_pgm_en = 1'b0;
    strobes_before = macro.strobes;
    pad = 1'bz;
    cycles(200);
    check(vpgm_hi === 1'b1 && pwsw_en === 1'b0 && macro.strobes == strobes_before, "no read while the rail bleeds");
    `WAIT_UNTIL(vpgm_hi === 1'b0, 600)
    check(vpgm_hi === 1'b0, $sformatf("rail bled within %0d cycles of the pad opening", 200 + waited));
    wait_loaded("after the pad opened at 4.6 V");
    check(links_match(), "links after the second programming");

    // program mode with the pad open: test_pgm gives no pulse, and a verify waits for the settle
    count_before = pgm_rises;
    answers_before = answers;
    test_pgm_en = 1'b1;
    #5000;
    program_pulse(3'd5, 4'd1, 1'b1);
    pvr_request(3'd5);
    cycles(4);
    test_pgm_en = 1'b0;
    check(pgm_rises == count_before, $sformatf("%0d pulses with the pad open", pgm_rises - count_before));
    `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 60)
    check(ready === 1'b1 && answers == answers_before + 1 && test_data === verify_row(5),
          "verify asked for in program mode answered after the settle");
    wait_loaded("after a pulse with the pad open");
    check(links_match() && macro.link_ohms[16 * 5 + 1] < 1000.0, "no link blown with the pad open");

    // the pad released at the level of VDD during a pulse ends it
    test_pgm_en = 1'b1;
    #5000;
    pad = 1'b1;
    test_row = 3'd2;
    test_col = 4'd3;
    test_din = 1'b0;
    cycles(4);
    test_pgm = 1'b1;
    cycles(10);
    check(pgm === 1'b1, "pulse running with the pad driven");
    macro.pad_volts = macro.vdd_volts;
    #1;
    check(vpgm_hi === 1'b0, "vpgm_hi falls with the pad at VDD during the pulse");
    cycles(3);
    check(pgm === 1'b0, "pgm falls within three cycles of vpgm_hi");
    cycles(10);
    check(pgm === 1'b0, "pgm stays low with test_pgm high and the pad at VDD");
    test_pgm = 1'b0;
    cycles(4);
    test_pgm_en = 1'b0;
    #1000;
    pad = 1'bz;
    macro.pad_volts = 4.6;
    wait_loaded("after a pulse ended by the pad");

    // program mode ends with test_pgm stuck high
    test_pgm_en = 1'b1;
    #5000;
    pad = 1'b1;
    cycles(4);
    test_pgm = 1'b1;
    cycles(10);
    check(pgm === 1'b1, "pulse running before program mode ends");
    test_pgm_en = 1'b0;
    cycles(4);
    check(pgm === 1'b0, "pgm falls with test_pgm_en");
    macro.pad_volts = macro.vdd_volts;
    #1000;
    pad = 1'bz;
    macro.pad_volts = 4.6;
    pvr_request(3'd4);
    wait_loaded("with test_pgm stuck high");
    `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 20)
    check(test_valid === 1'b1 && pgm === 1'b0, "verify answered with test_pgm stuck high");
    test_pgm = 1'b0;
    cycles(4);

    // a verify asked for before a pulse on another row answers the row it asked for
    test_pgm_en = 1'b1;
    #5000;
    pad = 1'b1;
    pvr_request(3'd5);
    program_links(3'd0, 4'd4, 1'b1);
    test_row = 3'd0;
    test_pgm_en = 1'b0;
    macro.pad_volts = macro.vdd_volts;
    #1000;
    pad = 1'bz;
    macro.pad_volts = 4.6;
    count_before = answers;
    wait_loaded("after a verify held behind a pulse");
    `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 20)
    check(verify_row(5) !== verify_row(0) && answers == count_before + 1 && test_valid === 1'b1 &&
          test_data === verify_row(5), $sformatf("verify of row 5 held behind a pulse on row 0 answered %h", test_data));

    // Two requests two cycles apart, the first held behind a verify under way: at one offset the
    // second is taken on the edge that starts the read of the first, and the second must be answered.
    for (int offset = 0; offset < 7; offset++) begin
      pvr_request(3'd2);
      `WAIT_UNTIL(read_step == 2, 20)
      check(read_step == 2 && ready === 1'b1, $sformatf("verify under way (offset %0d)", offset));
      cycles(offset);
      pvr_request(3'd3);
      pvr_request(3'd7);
      cycles(4);
      `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 40)
      check(test_valid === 1'b1 && test_data === verify_row(7) && verify_row(7) !== verify_row(3),
            $sformatf("last of two close requests answered (offset %0d, answer %h)", offset, test_data));
    end

    // VDD_OK high where no strobe decides: the load stalls with load_error, and ends once VDD is up
    new_part(90);
    trim_before = trim;
    count_before = rows_loaded;
    force vdd_ok = 1'b1;
    set_vdd(1.0, 1'b0);
    vdd_good = 1'b0;
    cycles(4);
    vdd_good = 1'b1;
    `WAIT_UNTIL(repeats > 0 && read_step == 2 && reading_preset === 1'b1, 200)
    answers_before = answers;
    pvr_request(3'd6);
    cycles(8);
    check(busy === 1'b1 && test_valid === 1'b0 && answers == answers_before, "verify held while a row is read again");
    `WAIT_UNTIL(load_error === 1'b1, 200)
    check(load_error === 1'b1 && repeats >= 4 && ready === 1'b0, "load_error on the fourth disagreement");
    cycles(60);
    check(ready === 1'b0 && busy === 1'b1 && load_error === 1'b1 && trim === trim_before && rows_loaded == count_before,
          "stalled load writes nothing");
    set_vdd(1.8, 1'b0);
    release vdd_ok;
    wait_loaded("after the stall");
    check(load_error === 1'b1, "load_error kept after the stalled load ends");
    `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 20)
    check(answers == answers_before + 1 && test_data === verify_row(6), "verify held in the stall answered after the load");
    restart_load();
    `WAIT_UNTIL(read_step == 1, 60)
    check(load_error === 1'b0, "load_error cleared when the next load starts");
    wait_loaded("after the load that follows the stall");

    // a verify where no strobe decides answers not blown
    force vdd_ok = 1'b1;
    starved = 1;
    set_vdd(1.0, 1'b0);
    count_before = answers;
    pvr_request(3'd1);
    cycles(4);
    `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 20)
    check(answers == count_before + 1 && test_data === 16'h0000 && verify_row(1) !== 16'h0000,
          $sformatf("verify with VDD at 1.0 V answered %h", test_data));
    set_vdd(1.8, 1'b0);
    release vdd_ok;
    starved = 0;
    check(ready === 1'b1 && trim === blown, "trim kept through the verify at 1.0 V");

    // a dip shorter than a cycle under the strobe of a second read, which vdd_ok never passes on
    new_part(91);
    count_before = repeats;
    restart_load();
    `WAIT_UNTIL(read_step == 3 && reading_row == 4 && reading_preset === 1'b1, 200)
    #53;
    set_vdd(1.0, 1'b0);
    #30;
    set_vdd(1.8, 1'b0);
    wait_loaded("after a dip in a second read");
    check(repeats == count_before + 1 && load_error === 1'b0, $sformatf("row read again after the dip (%0d repeats)",
          repeats - count_before));

    // every test-port request during the load, at every row
    for (int row = 0; row < 8; row++)
      for (int kind = VERIFY_REQUEST; kind <= PAD_DRIVEN; kind++)
        request_during_load(row, kind);

    check(macro.violations == 0, $sformatf("%0d pin rule violations seen by the macro model", macro.violations));

    $display("logic bench: %0d checks, %0d failed, %0d monitor faults, %0d model violations", checks, failed_checks,
             monitor_faults, macro.violations);
    $display("failures = %0d", failed_checks + monitor_faults + macro.violations);
    $finish;
  end

  // simulated time limit
  initial begin
    #20ms;
    $display("logic bench: time-out");
    $finish;
  end

endmodule
