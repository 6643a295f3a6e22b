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
  wire          ready, busy;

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
  int          read_step = -1, load_row_last = -1, loads_read = 0;
  int          precharge_cycles = 0, switch_cycles = 0;
  int          cycle_count = 0, test_pgm_cycle = 0, test_pgm_end_cycle = 0;
  logic        test_pgm_last = 1'b0;
  logic [2:0]  reading_row, asked_row = 3'd0;
  logic        reading_pvr;
  logic        pre_last = 1'b1;
  int          pgm_rises = 0;
  logic        pgm_last = 1'b0;

  function automatic logic [3:0] expected_controls(input int step);
    case (step)
      0:       return 4'b0010;
      1, 4:    return 4'b0100;
      2, 3:    return 4'b0101;
      default: return 4'b1010;
    endcase
  endfunction

  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1) begin

      // static rules
      if (unknown({pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din, ra, ca, ready, busy, test_valid}))
        fault("unknown control or status");
      if (pgm && (rd || pwsw_en || !pre || !bl_loadb || saen)) fault("pgm during a read or with pwsw_en high");
      if (saen && (!rd || bl_loadb || pre)) fault("saen outside a read");
      if (rd && pre) fault("rd with pre high");

      // five-cycle reads
      if (read_step < 0) begin
        if (pre_last && !pre) begin
          read_step   = 0;
          reading_row = ra;
          reading_pvr = pvr;
          if ({pre, rd, bl_loadb, saen} !== expected_controls(0)) fault("bad first cycle of a read");
          if (precharge_cycles > 1 && switch_cycles < 40)
            fault($sformatf("read %0d cycles after pwsw_en rose", switch_cycles));
          // rows of one load are one precharge cycle apart, and a new load starts at row 0
          if (!pvr && precharge_cycles > 1 && ra !== 3'd0) fault($sformatf("load starts at row %0d", ra));
          if (!pvr && precharge_cycles == 1 && ra != load_row_last + 1)
            fault($sformatf("load reads row %0d after row %0d", ra, load_row_last));
          if (pvr && ra !== asked_row) fault($sformatf("verify of row %0d where row %0d was asked for", ra, asked_row));
        end
      end else begin
        read_step++;
        if ({pre, rd, bl_loadb, saen} !== expected_controls(read_step)) begin
          if ({pre, rd, bl_loadb, saen} === 4'b1010) begin
            load_row_last = -1;
            read_step = -1;
          end else begin
            fault($sformatf("read step %0d controls %b", read_step, {pre, rd, bl_loadb, saen}));
          end
        end
        if (read_step >= 0 && read_step <= 4 && (ra !== reading_row || pvr !== reading_pvr))
          fault("address or mode moved during a read");
        if (read_step == 5) begin
          if (!reading_pvr) loads_read++;
          load_row_last = reading_pvr ? -1 : reading_row;
          read_step = -1;
        end
      end
      precharge_cycles = pre ? precharge_cycles + 1 : 0;
      switch_cycles    = pwsw_en ? switch_cycles + 1 : 0;

      // pgm follows test_pgm two to three cycles late
      cycle_count++;
      if (test_pgm && !test_pgm_last) test_pgm_cycle = cycle_count;
      if (!test_pgm && test_pgm_last) test_pgm_end_cycle = cycle_count;
      if (pgm && !pgm_last) begin
        pgm_rises++;
        if (cycle_count - test_pgm_cycle < 2 || cycle_count - test_pgm_cycle > 3)
          fault($sformatf("pgm rose %0d cycles after test_pgm", cycle_count - test_pgm_cycle));
      end
      if (!pgm && pgm_last && test_pgm_end_cycle > test_pgm_cycle &&
          (cycle_count - test_pgm_end_cycle < 2 || cycle_count - test_pgm_end_cycle > 3))
        fault($sformatf("pgm fell %0d cycles after test_pgm", cycle_count - test_pgm_end_cycle));
    end
    pre_last      = pre;
    pgm_last      = pgm;
    test_pgm_last = test_pgm;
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

  // every verify answer is the row asked for, read in program-verify mode
  int answers = 0;

  always @(posedge test_valid) begin
    answers++;
    #0.001;
    if (test_data !== verify_row(asked_row))
      fault($sformatf("verify of row %0d answered %h, links verify %h", asked_row, test_data, verify_row(asked_row)));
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
    test_row  = row;
    asked_row = row;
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

  // test-port requests that a load must meet
  localparam int VERIFY_REQUEST = 0, PROGRAM_MODE = 1, PROGRAM_REQUEST = 2, STRAY_PULSE = 3, PORT_MOVES = 4;
  localparam int PAD_DRIVEN = 5;

  task automatic request_during_load(input int row, input int kind);
    int at_step, reads_before, answers_before, pulses_before;
    string what;

    at_step = (row + 2 * kind) % 5;
    what = $sformatf("(request %0d at row %0d step %0d of the load)", kind, row, at_step);
    new_part(1 + 5 * row + kind);
    restart_load();
    `WAIT_UNTIL(read_step == at_step && reading_row == row && !reading_pvr, 200)
    check(read_step == at_step && reading_row == row, {"load reached its row ", what});
    answers_before = answers;
    pulses_before  = pgm_rises;

    case (kind)
      VERIFY_REQUEST: begin
        reads_before = loads_read;
        pvr_request((row + 3) % 8);
        cycles(4);
        check(busy === 1'b1 && test_valid === 1'b0, {"verify held while the load runs ", what});
        wait_loaded(what);
        check(loads_read == reads_before + 8 - row, {"load ran on through the request ", what});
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
        check(pgm_rises == pulses_before + 1, {"one pulse in program mode ", what});
        wait_loaded(what);
        check(links_match(), {"a pulse with the pad open blows nothing ", what});
      end

      STRAY_PULSE: begin
        reads_before = loads_read;
        program_pulse(3'(row), 4'(row), 1'b1, 500.0);
        wait_loaded(what);
        check(pgm_rises == pulses_before, {"test_pgm ignored outside program mode ", what});
        check(loads_read == reads_before + 8 - row, {"load ran on through test_pgm ", what});
      end

      PORT_MOVES: begin
        reads_before = loads_read;
        for (int i = 0; i < 12; i++) begin
          test_row = 3'(i * 5);
          test_col = 4'(i * 7);
          test_din = i[0];
          cycles(1);
        end
        wait_loaded(what);
        check(loads_read == reads_before + 8 - row, {"load ran on through the test port ", what});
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

  int strobes_before, undecided_before, count_before;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // blown links at power-up
    new_part(0);

    // reset, then VDD ramps up in 50 mV steps
    set_vdd(0.0);
    cycles(3);
    rst_n = 1'b1;
    cycles(10);
    check(!unknown({pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din, ra, ca, test_data, test_valid, trim, ready, busy}),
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
    check(loads_read == 8 && macro.undecided == 0, $sformatf("power-up load: %0d reads, %0d undecided strobes",
          loads_read, macro.undecided));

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
    count_before = loads_read;
    cycles(8);
    set_vdd(1.8, 1'b0);
    wait_loaded("after the vdd_ok dip");
    check(loads_read == count_before + 8, $sformatf("%0d rows read after the vdd_ok dip", loads_read - count_before));

    // power-good dip during the load, with VDD_OK high through it
    restart_load();
    `WAIT_UNTIL(read_step == 3 && reading_row == 5, 200)
    set_vdd(1.45);
    cycles(1);
    check(vdd_ok === 1'b1 && vdd_good === 1'b0, "vdd_ok high at 1.45 V, power-good low");
    `WAIT_UNTIL(pwsw_en === 1'b0, 6)
    check(pwsw_en === 1'b0 && waited <= 4, $sformatf("pwsw_en falls %0d cycles after vdd_good", waited));
    count_before = loads_read;
    cycles(20);
    check(ready === 1'b0 && busy === 1'b0 && pwsw_en === 1'b0, "sequencer waits while VDD is under the power-good level");
    set_vdd(1.8);
    wait_loaded("after the power-good dip");
    check(loads_read == count_before + 8, $sformatf("%0d rows read after the power-good dip", loads_read - count_before));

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
      `WAIT_UNTIL(read_step == 1 + dip && reading_pvr, 20)
      check(read_step == 1 + dip && reading_pvr, $sformatf("verify read under way for dip %0d", dip));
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
    check(ready === 1'b1 && macro.switch_closed === 1'b0, "switch open and ready kept reads_before the pad is driven");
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

    // pad opened from 4.6 V: the rail bleeds down reads_before the sequencer may read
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

    // a pulse with the pad open blows nothing
    test_pgm_en = 1'b1;
    #5000;
    program_pulse(3'd5, 4'd1, 1'b1);
    test_pgm_en = 1'b0;
    wait_loaded("after a pulse with the pad open");
    check(links_match() && macro.link_ohms[16 * 5 + 1] < 1000.0, "no link blown with the pad open");

    // program mode ends with test_pgm stuck high
    test_pgm_en = 1'b1;
    cycles(4);
    test_pgm = 1'b1;
    cycles(10);
    check(pgm === 1'b1, "pulse running before program mode ends");
    test_pgm_en = 1'b0;
    cycles(4);
    check(pgm === 1'b0, "pgm falls with test_pgm_en");
    pvr_request(3'd4);
    cycles(4);
    `WAIT_UNTIL(test_valid === 1'b1 && busy === 1'b0, 80)
    check(test_valid === 1'b1 && pgm === 1'b0, "verify answered with test_pgm stuck high");
    test_pgm = 1'b0;
    cycles(4);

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
