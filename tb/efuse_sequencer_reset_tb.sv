`timescale 1ns/1ps

module efuse_sequencer_reset_tb;

  localparam real PERIOD = 50.0;

  // inputs are unknown until the reset has been applied
  logic         clk = 1'b0;
  logic         rst_n;
  logic         vdd_ok = 1'bx, vdd_good = 1'bx, vpgm_hi = 1'bx;
  logic [15:0]  dout = 'x;
  logic         test_pvr_read = 1'bx, test_din = 1'bx, test_pgm_en = 1'bx, test_pgm = 1'bx;
  logic [2:0]   test_row = 'x;
  logic [3:0]   test_col = 'x;
  wire          pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din;
  wire  [2:0]   ra;
  wire  [3:0]   ca;
  wire  [15:0]  test_data;
  wire          test_valid;
  wire  [127:0] trim;
  wire          ready, busy, load_error;

  bit clock_running = 1'b0;

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  efuse_sequencer dut (.*);

  // every output bit, in port order
  localparam int OUTPUT_BITS = 163;

  wire [OUTPUT_BITS - 1:0] outputs = {pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din, ra, ca,
                                      test_data, test_valid, trim, ready, busy, load_error};

  // name of an output bit, by its place in outputs
  function automatic string bit_name(input int index);
    if (index >= OUTPUT_BITS - 8) begin
      case (OUTPUT_BITS - 1 - index)
        0: return "pwsw_en";
        1: return "pre";
        2: return "rd";
        3: return "bl_loadb";
        4: return "saen";
        5: return "pvr";
        6: return "pgm";
        default: return "din";
      endcase
    end
    if (index >= 152) return $sformatf("ra[%0d]", index - 152);
    if (index >= 148) return $sformatf("ca[%0d]", index - 148);
    if (index >= 132) return $sformatf("test_data[%0d]", index - 132);
    if (index == 131) return "test_valid";
    if (index >= 3)   return $sformatf("trim[%0d]", index - 3);
    case (index)
      2: return "ready";
      1: return "busy";
      default: return "load_error";
    endcase
  endfunction

  logic [OUTPUT_BITS - 1:0] ever_unknown = '0;
  int samples = 0;

  task automatic sample();
    samples++;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
  endtask

  task automatic sample_cycles(input int count);
    repeat (count) begin
      @(posedge clk);
      #1;
      sample();
    end
  endtask

  int unknown_count;

  initial begin
    // reset with the clock stopped and every input unknown
    #1 rst_n = 1'b0;
    #4;
    sample();

    // clock running, still in reset
    clock_running = 1'b1;
    sample_cycles(10);

    // inputs idle, then the reset is released between edges
    {vdd_ok, vdd_good, vpgm_hi} = 3'b000;
    {test_pvr_read, test_din, test_pgm_en, test_pgm} = 4'b0000;
    test_row = 3'd0;
    test_col = 4'd0;
    dout     = 16'h0000;
    sample_cycles(2);
    #12 rst_n = 1'b1;
    sample_cycles(20);

    // supplies good: settle, load and idle
    dout = 16'h5a3c;
    {vdd_ok, vdd_good} = 2'b11;
    sample_cycles(180);

    // reset in operation, between edges
    #7 rst_n = 1'b0;
    #1;
    sample();
    sample_cycles(4);

    unknown_count = 0;
    for (int i = OUTPUT_BITS - 1; i >= 0; i--)
      if (ever_unknown[i]) begin
        unknown_count++;
        $display("UNKNOWN after reset: %s", bit_name(i));
      end
    $display("reset test: %0d samples, %0d output bits unknown", samples, unknown_count);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

  // simulated time limit
  initial begin
    #1ms;
    $display("reset test: time-out");
    $finish;
  end

endmodule
