`timescale 1ns/1ps

module efuse_sequencer_tb;

  localparam real PERIOD = 50.0;

  logic         clk = 1'b0;
  logic         rst_n;
  logic         vdd_ok = 1'b0, vdd_good = 1'b0, vpgm_hi = 1'b0;
  logic [15:0]  dout;
  logic         pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din;
  logic [2:0]   ra;
  logic [3:0]   ca;
  logic         test_pvr_read = 1'b0, test_din = 1'b0, test_pgm_en = 1'b0, test_pgm = 1'b0;
  logic [2:0]   test_row = 3'd0;
  logic [3:0]   test_col = 4'd0;
  logic [15:0]  test_data;
  logic         test_valid;
  logic [127:0] trim;
  logic         ready, busy, load_error;

  always #(PERIOD / 2) clk = ~clk;

  efuse_sequencer dut (.*);

  int passed = 0, failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s", $time, what);
    end
  endtask

  // reduction xor, because this Icarus gives 1 for $isunknown of a known concatenation
  function automatic bit unknown(input logic [255:0] value);
    unknown = ^value === 1'bx;
  endfunction

  // macro model
  logic [15:0] read_pattern [8];
  logic [15:0] verify_pattern [8];
  logic [15:0] model_dout = 16'hxxxx;

  assign dout = model_dout;

  // A strobe during precharge presets the latches to pvr. The latches resolve only when the strobe
  // comes inside a proper read with the switch on. With the switch open the word lines sit at the
  // pad's level, the comparator never decides, and the latches keep what they held, as they do
  // while starved stands for a VDD too low to decide.
  bit starved = 0;

  always @(posedge saen) begin
    if (pre && !rd && bl_loadb) model_dout <= #60 {16{pvr}};
    else if (rd && !bl_loadb && !pre && pwsw_en && !starved) model_dout <= #60 pvr ? verify_pattern[ra] : read_pattern[ra];
    else if (!pwsw_en || starved) model_dout = model_dout;
    else model_dout = 16'hxxxx;
  end

  function automatic logic [127:0] read_image();
    for (int r = 0; r < 8; r++) read_image[16 * r +: 16] = read_pattern[r];
  endfunction

  task automatic set_patterns(input logic [15:0] seed);
    for (int r = 0; r < 8; r++) begin
      read_pattern[r]   = seed ^ (16'h1357 * (r + 1)) ^ (16'h8001 << r);
      verify_pattern[r] = ~read_pattern[r] ^ 16'h00ff;
    end
  endtask

  // switch interlock, checked on every change
  int interlock_violations = 0;

  always @(pwsw_en or vpgm_hi or test_pgm_en) begin
    #0.001;
    if (pwsw_en === 1'b1 && (vpgm_hi !== 1'b0 || test_pgm_en !== 1'b0)) begin
      interlock_violations++;
      $display("VIOLATION at %t: pwsw_en high with vpgm_hi %b test_pgm_en %b", $time, vpgm_hi, test_pgm_en);
    end
  end

  // cycle monitor, sampled 1 ns after each rising edge
  bit          allow_abort = 0;
  int          read_step = -1, read_row, reads_done = 0, verifies_done = 0, aborted_reads = 0;
  bit          read_pvr, read_preset, second_read = 0, after_read = 0;
  logic [15:0] row_before, read_word, first_word;
  int          switch_cycles = 0, settle_cycles = -1, idle_cycles = 1000;
  int          protocol_violations = 0, read_violations = 0;
  logic        pgm_last = 1'b0, pvr_last = 1'b0;
  logic [2:0]  ra_last = 3'd0;
  logic [7:0]  address_last;
  logic [7:0]  pulse_address, last_pulse_address;
  int          pulse_cycles = 0, last_pulse_cycles = 0, pulses_done = 0;
  // cycles with pgm low since the last pulse, and before the pulse that started last
  int          low_cycles = 1000, gap_cycles = 1000, rest_before;

  // cycle 0 has the idle controls, so a read is seen from its preset strobe in cycle 1
  function automatic logic [3:0] expected_controls(input int step);
    case (step)
      1:       expected_controls = 4'b1011;
      2:       expected_controls = 4'b0010;
      3, 6:    expected_controls = 4'b0100;
      4, 5:    expected_controls = 4'b0101;
      default: expected_controls = 4'b1010;
    endcase
  endfunction

  task automatic report_read(input string what);
    read_violations++;
    $display("READ at %t: row %0d pvr %b step %0d: %s", $time, read_row, read_pvr, read_step, what);
  endtask

  always @(posedge clk) begin : monitor
    bit finished;
    #1;
    finished = 0;
    if (rst_n) begin

      // static rules
      if ((pgm && (rd || pwsw_en)) || (saen && !(rd && !bl_loadb && !pre) && !(pre && !rd && bl_loadb)) ||
          (rd && pre) || unknown({pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din, ra, ca, ready, busy, test_valid,
                                  load_error})) begin
        protocol_violations++;
        $display("PROTOCOL at %t: pgm %b rd %b pre %b saen %b bl_loadb %b pwsw_en %b",
                 $time, pgm, rd, pre, saen, bl_loadb, pwsw_en);
      end

      // seven-cycle reads, two for each row of the load; the edge after cycle 6 captures
      if (read_step == 6) begin
        finished = 1;
        if (read_pvr && allow_abort && test_valid !== 1'b1) begin
          // stopped on its capture edge, so nothing was captured
          aborted_reads++;
        end else if (read_pvr) begin
          verifies_done++;
          if (test_data !== verify_pattern[read_row]) report_read("test_data wrong");
          if (test_valid !== 1'b1) report_read("test_valid low after the verify");
        end else if (!read_preset) begin
          if (trim[16 * read_row +: 16] !== row_before) report_read("trim row written by the first read");
          second_read = 1;
          first_word  = read_word;
        end else if (read_word !== first_word) begin
          if (trim[16 * read_row +: 16] !== row_before) report_read("trim row written from reads that disagree");
        end else if (trim[16 * read_row +: 16] === read_pattern[read_row]) begin
          reads_done++;
        end else if (allow_abort && pwsw_en === 1'b0 && trim[16 * read_row +: 16] === row_before) begin
          // stopped on its capture edge, with the switch
          aborted_reads++;
        end else begin
          report_read("trim row wrong");
        end
        read_step = -1;
      end
      if (read_step < 0) begin
        if ({pre, rd, bl_loadb, saen} === expected_controls(1)) begin
          read_step   = 1;
          read_row    = ra;
          read_preset = pvr;
          row_before  = trim[16 * ra +: 16];
          if (!after_read) settle_cycles = switch_cycles - 1;
          if (read_preset && (!after_read || !second_read)) report_read("preset to one outside a load");
          if (idle_cycles == 0 || ra !== ra_last || pvr !== pvr_last) report_read("no cycle 0 before the preset");
          second_read = 0;
        end
      end else begin
        read_step++;
        if ({pre, rd, bl_loadb, saen} !== expected_controls(read_step)) begin
          if (allow_abort && {pre, rd, bl_loadb, saen} === 4'b1010) begin
            aborted_reads++;
            read_step = -1;
          end else begin
            report_read($sformatf("controls %b", {pre, rd, bl_loadb, saen}));
          end
        end
        if (read_step == 3) begin
          read_pvr = pvr;
          if (read_pvr) row_before = test_data;
          if (read_pvr && read_preset) report_read("verify preset to one");
        end
        if (read_step >= 1 && (ra !== read_row[2:0] || pvr !== (read_step < 3 ? read_preset : read_pvr)))
          report_read("address or mode moved");
        if (read_step == 6 && (read_pvr ? test_data : trim[16 * read_row +: 16]) !== row_before)
          report_read("captured before the end of cycle 6");
        if (read_step == 6) read_word = dout;
      end
      idle_cycles = {pre, rd, bl_loadb, saen} === 4'b1010 ? idle_cycles + 1 : 0;

      // program pulses
      if (pgm && !pgm_last) begin
        pulse_address = {ra, ca, din};
        pulse_cycles  = 1;
        gap_cycles    = low_cycles;
        // the SL of the last pulse's column needs the rest of six cycles to fall
        if (low_cycles < 6) begin
          protocol_violations++;
          $display("PROGRAM at %t: pgm low for %0d cycles between pulses", $time, low_cycles);
        end
        if ({ra, ca, din} !== address_last) begin
          protocol_violations++;
          $display("PROGRAM at %t: address not set a cycle ahead of pgm", $time);
        end
      end else if (pgm) begin
        pulse_cycles++;
        if ({ra, ca, din} !== pulse_address) begin
          protocol_violations++;
          $display("PROGRAM at %t: address moved during pgm", $time);
        end
      end else if (pgm_last) begin
        if ({ra, ca, din} !== pulse_address) begin
          protocol_violations++;
          $display("PROGRAM at %t: address not held a cycle after pgm", $time);
        end
        last_pulse_address = pulse_address;
        last_pulse_cycles  = pulse_cycles;
        pulses_done++;
      end
      low_cycles = pgm ? 0 : low_cycles + 1;

      switch_cycles = pwsw_en ? switch_cycles + 1 : 0;
    end
    after_read   = finished;
    pgm_last     = pgm;
    pvr_last     = pvr;
    ra_last      = ra;
    address_last = {ra, ca, din};
  end

  // helpers
  int waited;

  `define WAIT_UNTIL(condition, limit) \
    begin \
      waited = 0; \
      while (!(condition) && waited < (limit)) begin @(posedge clk); waited++; end \
      #2; \
    end

  task automatic idle_outputs(input string when);
    check(pwsw_en === 1'b0 && pre === 1'b1 && bl_loadb === 1'b1 && rd === 1'b0 && saen === 1'b0 &&
          pvr === 1'b0 && pgm === 1'b0 && din === 1'b0 && ra === 3'd0 && ca === 4'd0 && ready === 1'b0,
          {"reset values ", when});
    check(!unknown({pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din, ra, ca, test_data, test_valid, trim, ready, busy}),
          {"no unknown output ", when});
  endtask

  task automatic pvr_request(input logic [2:0] row, input real width);
    test_row = row;
    #(0.3 * PERIOD);
    test_pvr_read = 1'b1;
    #(width);
    test_pvr_read = 1'b0;
  endtask

  // clock edges, then 2 ns
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  // test_pgm high for a number of clock edges, falling 2 ns after the last
  task automatic tester_pulse(input int count);
    test_pgm = 1'b1;
    edges(count);
    test_pgm = 1'b0;
  endtask

  task automatic program_pulse(input logic [2:0] row, input logic [3:0] column, input logic data);
    #(2 * PERIOD);
    test_row = row;
    test_col = column;
    test_din = data;
    #10;
    test_pgm = 1'b1;
    #1000;
    test_pgm = 1'b0;
    #(4 * PERIOD);
  endtask

  logic [127:0] trim_before, expected;
  int           count_before, stopped_before;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    set_patterns(16'ha5c3);

    // reset values
    #10;
    idle_outputs("during reset");
    check(trim === '0 && test_data === '0 && test_valid === 1'b0 && busy === 1'b0, "shadow and test registers cleared in reset");
    #(3.3 * PERIOD) rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #2;
    idle_outputs("after release");

    // slow supply ramp: vdd_ok well ahead of vdd_good
    #(0.4 * PERIOD) vdd_ok = 1'b1;
    repeat (100) @(posedge clk);
    #2;
    check(pwsw_en === 1'b0 && pre === 1'b1 && reads_done == 0 && busy === 1'b0, "no load on vdd_ok without vdd_good");

    // pad driven at power-up
    vpgm_hi = 1'b1;
    #(0.6 * PERIOD) vdd_good = 1'b1;
    repeat (80) @(posedge clk);
    #2;
    check(pwsw_en === 1'b0 && pre === 1'b1 && reads_done == 0, "vpgm_hi holds pwsw_en low and the load off");
    vpgm_hi = 1'b0;
    `WAIT_UNTIL(pwsw_en, 10)
    check(pwsw_en === 1'b1 && waited >= 2 && waited <= 4, $sformatf("pwsw_en rises %0d cycles after vpgm_hi falls", waited));
    check(busy === 1'b1 && ready === 1'b0, "busy while the supply settles");

    // power-up load
    `WAIT_UNTIL(ready, 200)
    check(ready === 1'b1, "ready after the load");
    check(settle_cycles == 40, $sformatf("first read %0d cycles after pwsw_en", settle_cycles));
    check(reads_done == 8 && read_violations == 0, $sformatf("%0d rows read twice, %0d faults", reads_done, read_violations));
    check(load_error === 1'b0, "no load error");
    check(trim === read_image(), "trim holds all eight rows");
    check(busy === 1'b0 && pwsw_en === 1'b1 && pre === 1'b1, "idle after the load");

    // pvr read, short pulse
    trim_before = trim;
    pvr_request(3'd5, PERIOD);
    `WAIT_UNTIL(!test_valid, 6)
    check(test_valid === 1'b0 && waited <= 4, $sformatf("test_valid falls %0d cycles after a pvr request", waited));
    `WAIT_UNTIL(busy, 6)
    check(busy === 1'b1 && test_valid === 1'b0, "busy and test_valid low after a pvr request");
    `WAIT_UNTIL(!busy, 20)
    check(verifies_done == 1 && test_data === verify_pattern[5] && test_valid === 1'b1, "pvr read of row 5 on test_data");
    check(trim === trim_before && ready === 1'b1, "pvr read leaves trim alone");

    // pvr read, level request gives one read
    count_before = verifies_done;
    pvr_request(3'd2, 40 * PERIOD);
    repeat (10) @(posedge clk);
    #2;
    check(verifies_done == count_before + 1 && test_data === verify_pattern[2], "level request makes exactly one pvr read");
    check(trim === trim_before && read_violations == 0, "trim unchanged after the level request");

    // program mode with the pad open: no pulse
    count_before = pulses_done;
    test_pgm_en = 1'b1;
    #1;
    check(pwsw_en === 1'b0, "test_pgm_en drops pwsw_en at once");
    program_pulse(3'd3, 4'd9, 1'b1);
    program_pulse(3'd6, 4'd2, 1'b0);
    check(pulses_done == count_before && pgm === 1'b0, "no pulse with the pad open");
    check(pre === 1'b1 && rd === 1'b0 && bl_loadb === 1'b1 && pwsw_en === 1'b0, "sense path idle in program mode");

    // a verify asked for in program mode reads its own row, wherever test_row has moved since
    count_before = verifies_done;
    pvr_request(3'd4, PERIOD);
    repeat (6) @(posedge clk);
    #2;
    check(busy === 1'b1 && verifies_done == count_before, "pvr request waits for the end of program mode");
    test_row = 3'd0;
    test_pgm_en = 1'b0;
    `WAIT_UNTIL(pwsw_en, 10)
    check(pwsw_en === 1'b1 && ca === 4'd0 && din === 1'b0, "switch back on after program mode");
    `WAIT_UNTIL(!busy, 60)
    check(verifies_done == count_before + 1 && test_data === verify_pattern[4], "waiting pvr read served after program mode");
    check(settle_cycles >= 40, $sformatf("pvr read %0d cycles after pwsw_en returns", settle_cycles));
    check(trim === trim_before && ready === 1'b1 && reads_done == 8, "program mode leaves trim alone");

    // program mode asked for again during the settle after program mode
    count_before = reads_done;
    test_pgm_en = 1'b1;
    repeat (6) @(posedge clk);
    test_pgm_en = 1'b0;
    `WAIT_UNTIL(pwsw_en, 10)
    repeat (20) @(posedge clk);
    test_pgm_en = 1'b1;
    repeat (6) @(posedge clk);
    #2;
    check(ready === 1'b1 && pwsw_en === 1'b0, "program mode during the settle keeps ready");
    test_pgm_en = 1'b0;
    `WAIT_UNTIL(pwsw_en, 10)
    repeat (45) @(posedge clk);
    #2;
    check(ready === 1'b1 && reads_done == count_before && trim === trim_before, "no reload after program mode in the settle");

    // wafer-test programming with the pad driven, then the reload
    vpgm_hi = 1'b1;
    #1;
    check(pwsw_en === 1'b0, "vpgm_hi drops pwsw_en at once");
    test_pgm_en = 1'b1;
    repeat (4) @(posedge clk);
    #2;
    check(ready === 1'b0, "ready falls with vpgm_hi");
    count_before = pulses_done;
    program_pulse(3'd3, 4'd9, 1'b1);
    check(pulses_done == count_before + 1 && last_pulse_address == {3'd3, 4'd9, 1'b1}, "pulse on row 3 column 9");
    check(last_pulse_cycles >= 19 && last_pulse_cycles <= 21, $sformatf("pgm %0d cycles for a 1 us pulse", last_pulse_cycles));
    program_pulse(3'd6, 4'd2, 1'b0);
    check(pulses_done == count_before + 2 && last_pulse_address == {3'd6, 4'd2, 1'b0}, "pulse on row 6 column 2 with din low");

    // the pad released during a pulse ends it two to three cycles later
    test_pgm = 1'b1;
    repeat (6) @(posedge clk);
    #2;
    check(pgm === 1'b1, "pulse under way");
    vpgm_hi = 1'b0;
    repeat (2) @(posedge clk);
    #2;
    check(pgm === 1'b1, "pgm still high two edges after vpgm_hi falls");
    @(posedge clk);
    #2;
    check(pgm === 1'b0, "pgm low three edges after vpgm_hi falls");
    repeat (6) @(posedge clk);
    #2;
    check(pgm === 1'b0, "no pulse with the pad released and test_pgm high");
    test_pgm = 1'b0;
    repeat (4) @(posedge clk);
    vpgm_hi = 1'b1;
    repeat (4) @(posedge clk);

    // test_pgm left high when program mode ends
    test_pgm = 1'b1;
    repeat (6) @(posedge clk);
    #2;
    check(pgm === 1'b1, "pulse under way before program mode ends");
    test_pgm_en = 1'b0;
    `WAIT_UNTIL(!pgm, 5)
    check(pgm === 1'b0, "pgm falls with test_pgm_en");

    program_pulse(3'd1, 4'd15, 1'b1);
    check(pulses_done == count_before + 4, "no pulse outside program mode");

    // the rest after a pulse, in a program mode of its own with the pad driven
    test_pgm_en = 1'b1;
    vpgm_hi = 1'b1;
    repeat (8) @(posedge clk);
    // back to back: test_pgm low at two edges, the fewest at which the address can move, gives
    // the next pulse after the rest
    rest_before = pulses_done;
    test_row = 3'd2;
    test_col = 4'd4;
    test_din = 1'b1;
    edges(2);
    tester_pulse(20);
    #8;
    test_row = 3'd5;
    test_col = 4'd11;
    edges(2);
    tester_pulse(20);
    edges(8);
    check(pulses_done == rest_before + 2 && last_pulse_address == {3'd5, 4'd11, 1'b1},
          "second pulse on row 5 column 11 with test_pgm low at two edges");
    check(gap_cycles == 6, $sformatf("pgm low for %0d cycles between pulses", gap_cycles));
    check(last_pulse_cycles >= 15 && last_pulse_cycles <= 17,
          $sformatf("second pulse %0d cycles, shortened by the rest", last_pulse_cycles));

    // a test_pgm that rises and falls within the rest gives no pulse
    rest_before = pulses_done;
    tester_pulse(10);
    edges(3);
    tester_pulse(1);
    edges(10);
    check(pulses_done == rest_before + 1, $sformatf("%0d pulses for a pulse and a blip in its rest", pulses_done - rest_before));

    test_pgm_en = 1'b0;
    repeat (4) @(posedge clk);
    set_patterns(16'h3c96);
    count_before = verifies_done;
    pvr_request(3'd1, PERIOD);
    repeat (60) @(posedge clk);
    #2;
    check(pwsw_en === 1'b0 && trim === trim_before, "no load while the pad is driven");
    check(verifies_done == count_before && busy === 1'b1 && test_valid === 1'b0 && pre === 1'b1,
          "verify held while the pad is driven");
    count_before = reads_done;
    vpgm_hi = 1'b0;
    `WAIT_UNTIL(ready, 200)
    check(ready === 1'b1 && reads_done == count_before + 8 && trim === read_image(), "reload after the pad is released");
    `WAIT_UNTIL(test_valid, 20)
    check(test_valid === 1'b1 && test_data === verify_pattern[1] && settle_cycles >= 40,
          "held verify served once the pad is released and the switch has settled");
    test_pgm = 1'b0;

    // reads that cannot decide: the load reads row 0 again, with load_error from the fourth try
    starved = 1;
    set_patterns(16'h5aa5);
    trim_before = trim;
    vdd_good = 1'b0;
    repeat (4) @(posedge clk);
    vdd_good = 1'b1;
    `WAIT_UNTIL(ra == 3'd0 && saen && !pre, 200)
    repeat (3 * 14) @(posedge clk);
    #2;
    check(load_error === 1'b0 && ready === 1'b0 && busy === 1'b1, "no load error after three disagreements");
    repeat (14) @(posedge clk);
    #2;
    check(load_error === 1'b1 && ready === 1'b0 && trim === trim_before && ra === 3'd0,
          "load_error on the fourth disagreement, nothing written");
    repeat (40) @(posedge clk);
    starved = 0;
    `WAIT_UNTIL(ready, 140)
    check(ready === 1'b1 && trim === read_image() && load_error === 1'b1, "load ends once reads decide, load_error kept");
    vdd_good = 1'b0;
    repeat (4) @(posedge clk);
    vdd_good = 1'b1;
    `WAIT_UNTIL(!pre, 60)
    check(load_error === 1'b0, "load_error cleared when the next load starts");
    `WAIT_UNTIL(ready, 200)

    // vdd_ok falls during row 3
    trim_before = trim;
    vdd_ok = 1'b0;
    `WAIT_UNTIL(!ready, 6)
    check(ready === 1'b0, "ready falls with vdd_ok");
    check(pwsw_en === 1'b0, "pwsw_en falls with vdd_ok");
    set_patterns(16'h0ff0);
    allow_abort = 1;
    count_before = reads_done;
    #(7.2 * PERIOD) vdd_ok = 1'b1;
    `WAIT_UNTIL(ra == 3'd3 && !pre && !pvr, 200)
    vdd_ok = 1'b0;
    `WAIT_UNTIL(pre && !pwsw_en, 6)
    check(pre === 1'b1 && rd === 1'b0 && saen === 1'b0 && pwsw_en === 1'b0 && busy === 1'b0, "read abandoned when vdd_ok falls");
    check(aborted_reads == 1 && reads_done == count_before + 3, "row 3 never completed");
    expected = read_image();
    expected[127:48] = trim_before[127:48];
    check(trim === expected, "rows 0 to 2 new, rows 3 to 7 kept");
    #(13.4 * PERIOD) vdd_ok = 1'b1;
    `WAIT_UNTIL(ready, 200)
    check(ready === 1'b1 && trim === read_image(), "restarted load completes");

    // vdd_good dip and vpgm_hi during the load, with a pvr request waiting
    vdd_good = 1'b0;
    #(5 * PERIOD) vdd_good = 1'b1;
    `WAIT_UNTIL(read_step == 2 && read_row == 5, 200)
    count_before = verifies_done;
    pvr_request(3'd7, PERIOD);
    vpgm_hi = 1'b1;
    #1;
    check(pwsw_en === 1'b0, "vpgm_hi mid-load drops pwsw_en at once");
    check(busy === 1'b1 && verifies_done == count_before, "pvr request is held while the load runs");
    repeat (40) @(posedge clk);
    #2;
    check(verifies_done == count_before && busy === 1'b1 && test_valid === 1'b0, "pvr request held while the load is stopped");
    vpgm_hi = 1'b0;
    `WAIT_UNTIL(ready, 200)
    check(ready === 1'b1 && trim === read_image(), "load completes after vpgm_hi falls");
    `WAIT_UNTIL(test_valid, 20)
    check(verifies_done == count_before + 1 && test_data === verify_pattern[7], "held pvr read served after the load");

    // vdd_ok falls during a pvr read
    count_before = verifies_done;
    stopped_before = aborted_reads;
    pvr_request(3'd6, PERIOD);
    `WAIT_UNTIL(rd, 10)
    vdd_ok = 1'b0;
    repeat (3) @(posedge clk);
    #2;
    check(pwsw_en === 1'b0 && ready === 1'b0, "pwsw_en and ready fall during a pvr read");
    repeat (10) @(posedge clk);
    #2;
    check(verifies_done == count_before && aborted_reads == stopped_before + 1 && test_valid === 1'b0 && busy === 1'b1,
          $sformatf("pvr read stopped and held when vdd_ok falls (%0d stopped reads)", aborted_reads));
    vdd_ok = 1'b1;
    `WAIT_UNTIL(ready, 200)
    check(ready === 1'b1 && trim === read_image(), "load after the stopped pvr read");
    `WAIT_UNTIL(test_valid, 20)
    check(verifies_done == count_before + 1 && test_data === verify_pattern[6], "stopped pvr read served again");

    // reset in operation
    #(0.3 * PERIOD) rst_n = 1'b0;
    #1;
    idle_outputs("on a reset in operation");
    allow_abort = 0;

    check(interlock_violations == 0, $sformatf("%0d interlock violations", interlock_violations));
    check(protocol_violations == 0, $sformatf("%0d protocol violations", protocol_violations));
    check(read_violations == 0, $sformatf("%0d read faults", read_violations));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
