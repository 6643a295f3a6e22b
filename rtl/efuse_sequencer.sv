module efuse_sequencer (
  input  logic         clk,
  input  logic         rst_n,

  // macro status
  input  logic         vdd_ok,
  input  logic         vdd_good,
  input  logic         vpgm_hi,
  input  logic [15:0]  dout,

  // macro controls
  output logic         pwsw_en,
  output logic         pre,
  output logic         rd,
  output logic         bl_loadb,
  output logic         saen,
  output logic         pvr,
  output logic         pgm,
  output logic         din,
  output logic [2:0]   ra,
  output logic [3:0]   ca,

  // test port
  input  logic         test_pvr_read,
  input  logic [2:0]   test_row,
  input  logic [3:0]   test_col,
  input  logic         test_din,
  input  logic         test_pgm_en,
  input  logic         test_pgm,
  output logic [15:0]  test_data,
  output logic         test_valid,

  // shadow registers
  output logic [127:0] trim,
  output logic         ready,
  output logic         busy,
  output logic         load_error
);

  localparam logic [2:0] WAIT_POWER = 3'd0;
  localparam logic [2:0] SETTLE     = 3'd1;
  localparam logic [2:0] LOAD       = 3'd2;
  localparam logic [2:0] IDLE       = 3'd3;
  localparam logic [2:0] VERIFY     = 3'd4;
  localparam logic [2:0] PROGRAM    = 3'd5;

  localparam logic [6:0] SETTLE_CYCLES = 7'd40;
  // PGM stays low for REST_CYCLES + 1 cycles after it falls: 300 ns at 20 MHz. After a pulse the
  // SL of its column takes up to 169 ns to fall under 0.1 V (slow, 85 C; program path page), and
  // a word line of another row that rose sooner would stress the link of that row in that column.
  localparam logic [2:0] REST_CYCLES = 3'd5;
  localparam logic [1:0] RETRIES_FLAGGED = 2'd3;

  // reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // input synchronisers; the verify row passes them beside its request
  logic [8:0] sync_first, sync_second;
  logic       vdd_ok_s, vdd_good_s, vpgm_hi_s, request_s, pgm_en_s, pgm_s;
  logic [2:0] test_row_s;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= {vdd_ok, vdd_good, vpgm_hi, test_pvr_read, test_pgm_en, test_pgm, test_row};
      sync_second <= sync_first;
    end

  assign {vdd_ok_s, vdd_good_s, vpgm_hi_s, request_s, pgm_en_s, pgm_s, test_row_s} = sync_second;

  logic power_ok;
  assign power_ok = vdd_ok_s & vdd_good_s & ~vpgm_hi_s;

  // state
  // kept binary: the one-hot recoding of synth costs three flip-flops and twelve cells in all
  (* fsm_encoding = "none" *) logic [2:0]  state, state_next;
  logic [6:0]  count, count_next;
  logic [2:0]  row, cycle, row_next, cycle_next;
  logic        pass, pass_next;
  logic [2:0]  request_row;
  logic [15:0] first_word;
  logic [1:0]  retries, retries_next;
  logic        error_next;
  logic        request_last, pending, pending_next;
  logic        pgm_last;
  logic [2:0]  rest_count;
  logic        resting;
  logic        switch_on, switch_next;
  logic        ready_next, busy_next;
  logic        pre_next, rd_next, bl_loadb_next, saen_next, pvr_next;
  logic        pgm_next, din_next;
  logic [2:0]  ra_next;
  logic [3:0]  ca_next;
  logic        capture_first, capture_row, capture_test;

  // a read keeps its row in count[6:4], the pass of the row in count[3] and its cycle in count[2:0]
  assign row   = count[6:4];
  assign pass  = count[3];
  assign cycle = count[2:0];

  // {pre, rd, bl_loadb, saen} in each read cycle, idle outside 1 to 6. Cycle 1 strobes with the
  // legs held at VSS since cycle 0, which leaves the comparators idle and presets the sense latches
  // to the level of pvr; pvr keeps that level until rd rises, so it never moves as saen falls. A
  // read that is stopped keeps pvr for one more cycle, since the stop can end a preset strobe.
  function automatic logic [3:0] read_controls(input logic [2:0] step);
    case (step)
      3'd1:       read_controls = 4'b1011;
      3'd2:       read_controls = 4'b0010;
      3'd3, 3'd6: read_controls = 4'b0100;
      3'd4, 3'd5: read_controls = 4'b0101;
      default:    read_controls = 4'b1010;
    endcase
  endfunction

  // state entries
  task automatic enter_program();
    state_next  = PROGRAM;
    switch_next = 1'b0;
    ra_next     = test_row;
    ca_next     = test_col;
    din_next    = test_din;
  endtask

  // a verify presets its latches to 0, so a strobe that does not decide answers not blown
  task automatic enter_verify();
    state_next   = VERIFY;
    count_next   = 7'd0;
    // a request whose edge comes in this very cycle is read next, with its own row
    pending_next = request_s & ~request_last;
    ra_next      = request_row;
    {pre_next, rd_next, bl_loadb_next, saen_next} = read_controls(3'd0);
  endtask

  always_comb begin
    state_next  = state;
    count_next  = count;
    switch_next = switch_on;
    ready_next  = ready & power_ok;
    {pre_next, rd_next, bl_loadb_next, saen_next} = 4'b1010;
    pvr_next     = 1'b0;
    pgm_next     = 1'b0;
    din_next     = 1'b0;
    ca_next      = 4'd0;
    ra_next      = ra;
    capture_first = 1'b0;
    capture_row  = 1'b0;
    capture_test = 1'b0;
    row_next     = row;
    pass_next    = pass;
    cycle_next   = cycle;
    retries_next = retries;
    error_next   = load_error;
    pending_next = pending | (request_s & ~request_last);

    // program mode is entered from the wait and idle states alike
    if (pgm_en_s && (state == WAIT_POWER || state == IDLE)) begin
      enter_program();
    end else case (state)
      // a verify waits here with the request held: the switch is open and the pad may be driven
      WAIT_POWER: begin
        switch_next = 1'b0;
        if (power_ok) begin
          state_next  = SETTLE;
          count_next  = 7'd0;
          switch_next = 1'b1;
        end
      end

      // program mode entered during the settle keeps ready, as it does from idle
      SETTLE: begin
        if (!power_ok || pgm_en_s) begin
          state_next  = WAIT_POWER;
          switch_next = 1'b0;
        end else if (count == SETTLE_CYCLES - 7'd1) begin
          count_next = 7'd0;
          if (ready) begin
            state_next = IDLE;
          end else begin
            state_next   = LOAD;
            ra_next      = 3'd0;
            retries_next = 2'd0;
            error_next   = 1'b0;
            {pre_next, rd_next, bl_loadb_next, saen_next} = read_controls(3'd0);
          end
        end else begin
          count_next = count + 7'd1;
        end
      end

      // Each row is read twice, with the latches preset to 0 and then to 1. Only a word that both
      // reads give is written, since a column that did not decide keeps its preset.
      LOAD: begin
        if (!power_ok || pgm_en_s) begin
          state_next  = WAIT_POWER;
          switch_next = 1'b0;
          ready_next  = 1'b0;
          pvr_next    = pvr;
        end else if (cycle == 3'd6 && pass && dout == first_word && row == 3'd7) begin
          capture_row = 1'b1;
          state_next  = IDLE;
          ready_next  = 1'b1;
          count_next  = 7'd0;
        end else begin
          cycle_next = cycle == 3'd6 ? 3'd0 : cycle + 3'd1;
          if (cycle == 3'd6 && !pass) begin
            capture_first = 1'b1;
            pass_next     = 1'b1;
          end else if (cycle == 3'd6 && dout == first_word) begin
            capture_row  = 1'b1;
            row_next     = row + 3'd1;
            pass_next    = 1'b0;
            retries_next = 2'd0;
          end else if (cycle == 3'd6) begin
            pass_next    = 1'b0;
            retries_next = retries == RETRIES_FLAGGED ? retries : retries + 2'd1;
            error_next   = load_error | (retries == RETRIES_FLAGGED);
          end
          count_next = {row_next, pass_next, cycle_next};
          ra_next    = row_next;
          pvr_next   = cycle_next <= 3'd2 && pass_next;
          {pre_next, rd_next, bl_loadb_next, saen_next} = read_controls(cycle_next);
        end
      end

      IDLE: begin
        if (!power_ok) begin
          state_next  = WAIT_POWER;
          switch_next = 1'b0;
        end else if (pending) begin
          enter_verify();
        end
      end

      // A verify stopped by a supply or the pad is read again from the start once the switch has
      // settled, so test_data never takes a strobe that could not decide.
      VERIFY: begin
        if (!power_ok || pgm_en_s) begin
          state_next   = WAIT_POWER;
          switch_next  = 1'b0;
          count_next   = 7'd0;
          pending_next = 1'b1;
          pvr_next     = pvr;
        end else if (cycle == 3'd6) begin
          capture_test = 1'b1;
          count_next   = 7'd0;
          state_next   = IDLE;
        end else begin
          cycle_next = cycle + 3'd1;
          count_next = {4'd0, cycle_next};
          pvr_next   = cycle_next >= 3'd3;
          {pre_next, rd_next, bl_loadb_next, saen_next} = read_controls(cycle_next);
        end
      end

      // address and data follow the test port only while no pulse is asked for or running,
      // so they lead pgm by one cycle and outlast it by one
      PROGRAM: begin
        switch_next = 1'b0;
        if (!pgm_s && !pgm) begin
          ra_next  = test_row;
          ca_next  = test_col;
          din_next = test_din;
        end else begin
          ca_next  = ca;
          din_next = din;
        end
        // A test_pgm left high after program mode ends is ignored, so the switch comes back. A
        // pulse starts only on an edge of test_pgm seen with the pad driven, so an open pad is
        // never pulsed and a test_pgm that was high before the pad came up is not cut short.
        // In the rest after a pulse, also one that began before program mode was left and
        // entered again, pgm_last keeps its level, so an edge of test_pgm that comes in the rest
        // starts its pulse as the rest ends.
        pgm_next = pgm_s & pgm_en_s & vpgm_hi_s & (pgm | (~pgm_last & ~resting));
        if (!pgm_en_s && !pgm) begin
          count_next = 7'd0;
          ca_next    = 4'd0;
          din_next   = 1'b0;
          if (ready_next) begin
            state_next  = SETTLE;
            switch_next = 1'b1;
          end else begin
            state_next = WAIT_POWER;
          end
        end
      end

      default: begin
        state_next  = WAIT_POWER;
        switch_next = 1'b0;
        ready_next  = 1'b0;
      end
    endcase

    busy_next = pending_next || state_next == SETTLE || state_next == LOAD || state_next == VERIFY;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= WAIT_POWER;
      count        <= 7'd0;
      retries      <= 2'd0;
      load_error   <= 1'b0;
      request_last <= 1'b0;
      pending      <= 1'b0;
      switch_on    <= 1'b0;
      ready        <= 1'b0;
      busy         <= 1'b0;
      pre          <= 1'b1;
      rd           <= 1'b0;
      bl_loadb     <= 1'b1;
      saen         <= 1'b0;
      pvr          <= 1'b0;
      pgm          <= 1'b0;
      din          <= 1'b0;
      ra           <= 3'd0;
      ca           <= 4'd0;
    end else begin
      state        <= state_next;
      count        <= count_next;
      retries      <= retries_next;
      load_error   <= error_next;
      request_last <= request_s;
      pending      <= pending_next;
      switch_on    <= switch_next;
      ready        <= ready_next;
      busy         <= busy_next;
      pre          <= pre_next;
      rd           <= rd_next;
      bl_loadb     <= bl_loadb_next;
      saen         <= saen_next;
      pvr          <= pvr_next;
      pgm          <= pgm_next;
      din          <= din_next;
      ra           <= ra_next;
      ca           <= ca_next;
    end

  // the rest: rest_count is held at REST_CYCLES while pgm is high and runs down to 0 once it falls,
  // whatever the state, so a program mode left and entered again keeps the rest
  assign resting = (rest_count != 3'd0) & ~pgm;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rest_count  <= 3'd0;
      pgm_last    <= 1'b0;
    end else begin
      rest_count  <= pgm ? REST_CYCLES : rest_count - {2'd0, rest_count != 3'd0};
      if (!resting) pgm_last <= pgm_s;
    end

  // captured data
  // test_valid falls with every new request and rises with its answer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trim        <= '0;
      first_word  <= '0;
      request_row <= 3'd0;
      test_data   <= '0;
      test_valid  <= 1'b0;
    end else begin
      if (capture_first) first_word <= dout;
      if (capture_row) trim[row*16 +: 16] <= dout;
      if (capture_test) test_data <= dout;
      if (request_s & ~request_last) begin
        request_row <= test_row_s;
        test_valid  <= 1'b0;
      end else if (capture_test && !pending) begin
        test_valid <= 1'b1;
      end
    end

  // vpgm_hi and test_pgm_en open the switch without waiting for the synchronisers,
  // so the pad never meets VDD through it
  assign pwsw_en = switch_on & ~vpgm_hi & ~test_pgm_en;

endmodule
