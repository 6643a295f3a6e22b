`timescale 1ns/1ps

module efuse128_model_tb #(parameter LINKS_FILE = "");

  logic [2:0]  ra = 3'd0;
  logic [3:0]  ca = 4'd0;
  logic        din = 1'b0, pgm = 1'b0, rd = 1'b0, pre = 1'b1, bl_loadb = 1'b1, pvr = 1'b0, saen = 1'b0;
  logic        pwsw_en = 1'b0;
  wire  [15:0] dout;
  wire         vdd_ok, vpgm_hi;
  logic        pad = 1'bz, vcore = 1'b1;
  wire         vdd_rail, vcore_rail, vss_rail, vpgm_pad;

  assign vdd_rail   = 1'b1;
  assign vcore_rail = vcore;
  assign vss_rail   = 1'b0;
  assign vpgm_pad   = pad;

  // levels of their own, so that the hysteresis and the decision limit are exercised whatever
  // figures the circuit gives the defaults
  efuse128 #(.VDD_OK_RISE_VOLTS(1.45), .VDD_OK_FALL_VOLTS(1.40), .VDD_DECIDE_VOLTS(1.3)) macro (
    .RA(ra), .CA(ca), .DIN(din), .PGM(pgm), .RD(rd), .PRE(pre), .BL_LOADB(bl_loadb), .PVR(pvr), .SAEN(saen),
    .PWSW_EN(pwsw_en), .DOUT(dout), .VDD_OK(vdd_ok), .VPGM_HI(vpgm_hi),
    .VDD(vdd_rail), .VCORE(vcore_rail), .VPGM(vpgm_pad), .VSS(vss_rail));

  // a second macro, preset from LINKS_FILE
  wire [15:0] preloaded_dout;
  wire        preloaded_vdd_ok, preloaded_vpgm_hi;

  efuse128 #(.INIT_FILE(LINKS_FILE)) preloaded (
    .RA(3'd0), .CA(4'd0), .DIN(1'b0), .PGM(1'b0), .RD(1'b0), .PRE(1'b1), .BL_LOADB(1'b1), .PVR(1'b0), .SAEN(1'b0),
    .PWSW_EN(1'b0), .DOUT(preloaded_dout), .VDD_OK(preloaded_vdd_ok), .VPGM_HI(preloaded_vpgm_hi),
    .VDD(vdd_rail), .VCORE(vcore_rail), .VPGM(vpgm_pad), .VSS(vss_rail));

  function automatic logic [15:0] preloaded_row(input int row);
    for (int c = 0; c < 16; c++) preloaded_row[c] = preloaded.link_ohms[16 * row + c] > 10000.0;
  endfunction

  int checks = 0, failed = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // the sequencer's preset: a cycle of precharge with ra and pvr set, then the strobe
  task automatic preset(input logic [2:0] row, input logic level);
    ra = row;
    pvr = level;
    #50 saen = 1'b1;
    #50 saen = 1'b0;
  endtask

  // one read in the sequencer's rhythm, 50 ns a cycle, after a preset to 0 or 1 if asked for
  task automatic read(input logic [2:0] row, input logic verify, input int preset_level = -1);
    if (preset_level >= 0) preset(row, preset_level[0]);
    ra = row;
    pre = 1'b0;
    #50 pvr = verify;
    rd = 1'b1;
    bl_loadb = 1'b0;
    #50 saen = 1'b1;
    #100 saen = 1'b0;
    #50 rd = 1'b0;
    bl_loadb = 1'b1;
    pre = 1'b1;
    pvr = 1'b0;
  endtask

  // a preset strobe with pvr at level, moved to the other level moved_ns after the strobe rose
  task automatic preset_moved(input logic level, input real moved_ns);
    pvr = level;
    if (moved_ns < 0.0) begin
      #(50.0 + moved_ns) pvr = ~level;
      #(-moved_ns) saen = 1'b1;
      #50 saen = 1'b0;
    end else begin
      #50 saen = 1'b1;
      fork
        #(moved_ns) pvr = ~level;
        #50 saen = 1'b0;
      join
    end
    #50;
  endtask

  task automatic pulse(input logic [2:0] row, input logic [3:0] column, input logic data, input real width);
    ra = row;
    ca = column;
    din = data;
    #50 pgm = 1'b1;
    #(width) pgm = 1'b0;
    #50 din = 1'b0;
    #50;
  endtask

  int violations_before, count_before;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // row 1: unblown, inside each trip band, drifted, blown
    macro.set_link(1, 0, 275.0);
    macro.set_link(1, 1, 3000.0);
    macro.set_link(1, 2, 6000.0);
    macro.set_link(1, 3, 9900.0);
    macro.set_link(1, 4, 20000.0);
    macro.set_link(1, 5, 2700.0);
    macro.set_link(1, 6, 3600.0);

    if (LINKS_FILE != "") begin
      #1 check(preloaded_row(0) === 16'h8001 && preloaded_row(5) === 16'h0000 && preloaded_row(7) === 16'hc35a,
               "links preset from the file");
    end

    // detector with hysteresis, and switch
    macro.vdd_volts = 1.39;
    #1 check(vdd_ok === 1'b0, "vdd_ok low at 1.39 V");
    macro.vdd_volts = 1.42;
    #1 check(vdd_ok === 1'b0, "vdd_ok still low at 1.42 V on the way up");
    macro.vdd_volts = 1.46;
    #1 check(vdd_ok === 1'b1, "vdd_ok high at 1.46 V");
    macro.vdd_volts = 1.42;
    #1 check(vdd_ok === 1'b1, "vdd_ok still high at 1.42 V on the way down");
    macro.vdd_volts = 1.39;
    #1 check(vdd_ok === 1'b0, "vdd_ok low again at 1.39 V");
    macro.vdd_volts = 1.8;
    pwsw_en = 1'b1;
    #490 check(macro.switch_closed === 1'b0, "switch still open 490 ns after pwsw_en");
    #20 check(macro.switch_closed === 1'b1, "switch closed 510 ns after pwsw_en");

    // reads in both modes
    read(3'd1, 1'b0);
    check(dout[0] === 1'b0 && dout[1] === 1'bx && dout[2] === 1'b1 && dout[4] === 1'b1 && dout[5] === 1'b0 &&
          dout[6] === 1'b1, $sformatf("read mode decisions %b", dout[6:0]));
    read(3'd1, 1'b1);
    check(dout[0] === 1'b0 && dout[2] === 1'b0 && dout[3] === 1'bx && dout[4] === 1'b1 && dout[6] === 1'b0,
          $sformatf("verify decisions %b", dout[6:0]));
    read(3'd0, 1'b0);
    check(dout === 16'h0000, "virgin row reads zero");

    // presets: the latches follow PVR, and a read that decides overwrites them
    violations_before = macro.violations;
    preset(3'd1, 1'b1);
    #50 check(dout === 16'hffff, "preset to one");
    preset(3'd1, 1'b0);
    #50 check(dout === 16'h0000 && macro.violations == violations_before, "preset to zero, no violation");

    // PVR steady from SHIFT_NS before a preset strobe to SHIFT_NS after it, and nothing moving under a strobe
    violations_before = macro.violations;
    preset_moved(1'b1, 100.0);
    check(macro.violations == violations_before && dout === 16'hffff, "pvr moved a cycle after a preset");
    preset_moved(1'b0, -10.0);
    check(macro.violations == violations_before + 1 && dout === 16'hxxxx, "pvr moved 10 ns before a preset");
    preset_moved(1'b1, 40.0);
    check(macro.violations == violations_before + 2, "pvr moved under a preset strobe");
    preset_moved(1'b0, 50.0);
    check(macro.violations == violations_before + 3, "pvr moved on the edge that ends a preset");
    preset_moved(1'b1, 60.0);
    check(macro.violations == violations_before + 4, "pvr moved 10 ns after a preset");

    // the preset of a six-cycle read: pre rises, rd and bl_loadb fall and pvr moves with saen
    {pre, rd, bl_loadb, pvr} = 4'b0101;
    #50 {pre, rd, bl_loadb, saen, pvr} = 5'b10110;
    #50 saen = 1'b0;
    pvr = 1'b1;
    #50 check(macro.violations == violations_before + 6 && dout === 16'hxxxx, "preset on the edge that ends a read");
    pvr = 1'b0;

    // a read control moved after the decision but with saen still high
    ra = 3'd1;
    pre = 1'b0;
    #50 rd = 1'b1;
    bl_loadb = 1'b0;
    #50 saen = 1'b1;
    #60 ra = 3'd2;
    #40 saen = 1'b0;
    #50 rd = 1'b0;
    bl_loadb = 1'b1;
    pre = 1'b1;
    check(macro.violations == violations_before + 7, "ra moved late under a read strobe");
    violations_before = macro.violations;
    read(3'd1, 1'b0, 1);
    check(dout[0] === 1'b0 && dout[2] === 1'b1 && dout[5] === 1'b0 && dout[15:7] === 9'h000,
          $sformatf("read after a preset to one decides %h", dout));

    // between VDD_DECIDE_VOLTS and 1.62 V reads decide, under it the latch keeps its preset
    macro.vdd_volts = 1.5;
    read(3'd1, 1'b0, 1);
    check(dout[0] === 1'b0 && dout[2] === 1'b1 && dout[5] === 1'b0 && dout[6] === 1'b1, "read at 1.5 V decides");
    count_before = macro.undecided;
    macro.vdd_volts = 1.2;
    read(3'd1, 1'b0, 0);
    check(dout === 16'h0000, "read at 1.2 V keeps the preset to zero");
    read(3'd1, 1'b1, 1);
    check(dout === 16'hffff && macro.undecided == count_before + 2, "verify at 1.2 V keeps the preset to one");

    // a dip under the strobe, shorter than a cycle
    macro.vdd_volts = 1.8;
    fork
      read(3'd1, 1'b0, 1);
      begin
        #205 macro.vdd_volts = 1.0;
        #10 macro.vdd_volts = 1.8;
      end
    join
    check(dout === 16'hffff, "dip under the strobe keeps the preset");
    read(3'd1, 1'b0, 1);
    check(dout[2] === 1'b1 && dout[5] === 1'b0 && macro.violations == violations_before, "read decides after the dip");

    // a short strobe decides nothing and is a violation
    violations_before = macro.violations;
    ra = 3'd1;
    pre = 1'b0;
    #50 rd = 1'b1;
    bl_loadb = 1'b0;
    #50 saen = 1'b1;
    #10 saen = 1'b0;
    #100 rd = 1'b0;
    bl_loadb = 1'b1;
    pre = 1'b1;
    check(dout === 16'hxxxx && macro.violations == violations_before + 1, "short strobe undecided");

    // pwsw_en falls: the switch opens 4.5 us later, and a read then cannot decide
    pwsw_en = 1'b0;
    #4400 check(macro.switch_closed === 1'b1, "switch still closed 4.4 us after pwsw_en fell");
    #200 check(macro.switch_closed === 1'b0, "switch open 4.6 us after pwsw_en fell");
    read(3'd1, 1'b0);
    check(^dout === 1'bx, "read with the switch open and the pad open is unknown");

    // pad at 4.6 V: vpgm_hi, and a strobe keeps the latch
    pwsw_en = 1'b1;
    #600 read(3'd1, 1'b0);
    pad = 1'b1;
    #1 check(vpgm_hi === 1'b1 && macro.switch_closed === 1'b0, "pad trips the switch open at once");
    pwsw_en = 1'b0;
    read(3'd0, 1'b0);
    check(dout[4] === 1'b1 && dout[0] === 1'b0, "strobe with the pad driven keeps the latch");
    read(3'd0, 1'b0, 0);
    check(dout === 16'h0000, "preset with the pad driven, then kept by the strobe");

    // pulses: only a full pulse at the program level with data one blows its link
    pulse(3'd2, 4'd7, 1'b1, 200.0);
    check(macro.link_ohms[2 * 16 + 7] == 20000.0 && !macro.link_damaged[2 * 16 + 7], "pulse blows row 2 column 7");
    pulse(3'd2, 4'd8, 1'b0, 200.0);
    check(macro.link_ohms[2 * 16 + 8] == 275.0, "data zero blows nothing");
    pulse(3'd2, 4'd9, 1'b1, 50.0);
    check(macro.link_damaged[2 * 16 + 9], "pulse under BLOW_NS leaves a damaged link");
    macro.pad_volts = 4.0;
    pulse(3'd2, 4'd10, 1'b1, 200.0);
    check(macro.link_damaged[2 * 16 + 10], "pulse from a pad under 4.6 V leaves a damaged link");
    macro.pad_volts = 4.6;

    // A pulse on another row that starts less than RELEASE_NS after a pulse with data one damages
    // the link of its row in that pulse's column. The pulse task leaves PGM low for 150 ns.
    #100 violations_before = macro.violations;
    pulse(3'd6, 4'd1, 1'b1, 200.0);
    pulse(3'd7, 4'd2, 1'b1, 200.0);
    check(macro.violations == violations_before + 1 && macro.link_damaged[7 * 16 + 1] &&
          macro.link_ohms[7 * 16 + 2] == 20000.0, "pulse on another row 150 ns after a pulse damages a link");
    #100 violations_before = macro.violations;
    pulse(3'd5, 4'd3, 1'b1, 200.0);
    check(macro.violations == violations_before && !macro.link_damaged[5 * 16 + 2] &&
          macro.link_ohms[5 * 16 + 3] == 20000.0, "pulse on another row 250 ns after a pulse");

    #100 violations_before = macro.violations;
    ra = 3'd3;
    ca = 4'd3;
    din = 1'b1;
    #50 pgm = 1'b1;
    #100 ca = 4'd4;
    #100 pgm = 1'b0;
    #50 din = 1'b0;
    check(macro.violations == violations_before + 1 && macro.link_damaged[3 * 16 + 3] && macro.link_damaged[3 * 16 + 4],
          "address moved in a pulse damages both links");

    // pad opened from 4.6 V: the rail bleeds for 19 us
    pad = 1'bz;
    #18000 check(vpgm_hi === 1'b1, "rail still above VDD 18 us after the pad opened");
    #2000 check(vpgm_hi === 1'b0, "rail bled 20 us after the pad opened");

    // a pulse with the pad open blows nothing
    pulse(3'd4, 4'd4, 1'b1, 200.0);
    check(macro.link_ohms[4 * 16 + 4] == 275.0 && !macro.link_damaged[4 * 16 + 4], "pulse with the pad open blows nothing");

    // pin rules
    violations_before = macro.violations;
    pwsw_en = 1'b1;
    #600 pulse(3'd5, 4'd5, 1'b1, 200.0);
    check(macro.violations == violations_before + 1, "pulse with pwsw_en high is a violation");
    pwsw_en = 1'b0;

    // VCORE absent: outputs low
    vcore = 1'b0;
    #1 check(dout === 16'h0000 && vdd_ok === 1'b0 && vpgm_hi === 1'b0, "outputs low without VCORE");

    $display("model test: %0d checks, %0d failed", checks, failed);
    $finish;
  end

endmodule
