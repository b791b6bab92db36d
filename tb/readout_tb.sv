// Readout around the real-number model, checked against a count of the model's own D

`timescale 1ns / 1ps

module readout_tb;
  localparam real PERIOD = 25.0;
  localparam real FULL_SCALE = 0.6;
  localparam int WINDOW = 256;
  localparam int RUN_LIMIT = 64;
  // The ideal loop's settled windows come within one of 128 (1 + x) ones.
  localparam int COUNT_TOLERANCE = 2;
  localparam int REPORTED = 20;

  logic clk = 1'b0;
  logic model_rst = 1'b1;
  logic rst_n = 1'b0;
  real vin = 0.0;

  logic dout;
  logic bit_q;
  logic [8:0] sum;
  logic sum_valid;
  logic ovl;

  modulator loop (.clk(clk), .rst(model_rst), .vin(vin), .dout(dout));
  readout dut (.clk(clk), .rst_n(rst_n), .dout(dout), .bit_q(bit_q), .sum(sum), .sum_valid(sum_valid), .ovl(ovl));

  always #(PERIOD / 2.0) clk = ~clk;

  int failures = 0;

  task automatic fail(string text);
    failures++;
    if (failures <= REPORTED) $display("readout_tb: %0.1f ns: %s", $realtime, text);
  endtask

  // reference count of the bits taken since the last reset
  int taken = 0;
  bit recent[$];
  int run = 0;
  logic expected_bit = 1'b0;
  logic [8:0] expected_sum = '0;
  logic expected_valid = 1'b0;
  logic expected_ovl = 1'b0;
  int windows = 0;

  // DC phases: windows that start a whole window after the level changed are compared with 128 (1 + x)
  bit dc = 1'b0;
  int level_taken = 0;
  int settled_windows = 0;
  bit overload = 1'b0;
  bit ovl_seen = 1'b0;

  always @(negedge clk) begin
    if (!rst_n) begin
      taken = 0;
      recent.delete();
      run = 0;
      expected_bit = 1'b0;
      expected_sum = '0;
      expected_valid = 1'b0;
      expected_ovl = 1'b0;
      level_taken = 0;
    end
    else begin
      if (taken > 0 && dout == expected_bit) run++;
      else run = 1;
      expected_bit = dout;
      taken++;
      recent.push_back(dout);
      if (recent.size() > WINDOW) void'(recent.pop_front());
      expected_valid = (taken % WINDOW == 0);
      if (expected_valid) begin
        expected_sum = '0;
        foreach (recent[k]) expected_sum += recent[k];
        windows++;
        if (dc && taken - WINDOW - level_taken >= WINDOW) begin
          automatic real ideal = WINDOW / 2.0 * (1.0 + vin / FULL_SCALE);
          settled_windows++;
          if (expected_sum > ideal + COUNT_TOLERANCE || expected_sum < ideal - COUNT_TOLERANCE)
            fail($sformatf("model: %0d ones in a window at %g V, about %0.1f expected", expected_sum, vin, ideal));
        end
      end
      expected_ovl = (run >= RUN_LIMIT);
    end

    #1;
    compare("after the CLK fall");
    if (overload && ovl) ovl_seen = 1'b1;
  end

  // nothing may change between the falls
  always @(posedge clk) compare("at the CLK rise");

  task automatic compare(string when);
    if (bit_q !== expected_bit) fail($sformatf("bit_q %b, %b expected %s", bit_q, expected_bit, when));
    if (sum_valid !== expected_valid) fail($sformatf("sum_valid %b, %b expected %s", sum_valid, expected_valid, when));
    if (sum !== expected_sum) fail($sformatf("sum %0d, %0d expected %s", sum, expected_sum, when));
    if (ovl !== expected_ovl) fail($sformatf("ovl %b, %b expected %s", ovl, expected_ovl, when));
  endtask

  // Inputs change 1 ns into p1, because the model samples them at the CLK fall.
  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic level(real volts, int count);
    vin = volts;
    level_taken = taken;
    dc = 1'b1;
    cycles(count);
    dc = 1'b0;
  endtask

  task automatic reset_model();
    model_rst = 1'b1;
    vin = 0.0;
    cycles(2);
    model_rst = 1'b0;
  endtask

  task automatic overloaded(real volts, int count);
    vin = volts;
    overload = 1'b1;
    ovl_seen = 1'b0;
    cycles(count);
    overload = 1'b0;
    if (!ovl_seen) fail($sformatf("ovl never rose at %g V", volts));
  endtask

  initial begin
    static real levels[] = '{0.0, 0.15, -0.27, 0.45, -0.48, 0.0};
    int start;

    // both released in p1, well away from the fall
    cycles(3);
    model_rst = 1'b0;
    cycles(1);
    rst_n = 1'b1;

    foreach (levels[k]) level(levels[k], 6 * WINDOW);

    // -6 dBFS sine
    for (int n = 0; n < 16 * WINDOW; n++) begin
      vin = 0.5 * FULL_SCALE * $sin(2.0 * 3.14159265358979 * n / 500.0);
      cycles(1);
    end
    vin = 0.0;

    // reset in the middle of a window, asserted and released in p1
    while (taken % WINDOW != 100) cycles(1);
    #4 rst_n = 1'b0;
    cycles(3);
    #4 rst_n = 1'b1;
    start = windows;
    cycles(3 * WINDOW);
    if (windows - start != 3) fail($sformatf("%0d windows in the %0d cycles after a reset, 3 expected", windows - start, 3 * WINDOW));

    // overload both ways, with a reset of the readout while ovl is high
    overloaded(1.2 * FULL_SCALE, 4 * WINDOW);
    #4 rst_n = 1'b0;
    cycles(2);
    #4 rst_n = 1'b1;
    overloaded(1.2 * FULL_SCALE, 2 * WINDOW);
    reset_model();
    overloaded(-1.2 * FULL_SCALE, 4 * WINDOW);
    reset_model();
    cycles(WINDOW);
    if (ovl) fail("ovl still high after the overload was removed");

    if (settled_windows < 25) fail($sformatf("only %0d settled DC windows were compared", settled_windows));
    $display("windows = %0d", windows);
    $display("settled_windows = %0d", settled_windows);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
