// Testbench of the model: one input value a cycle in, one decision a cycle out

`timescale 1ns / 1ps

module harness;
  import modulator_parameters::*;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic dout;
  real vin = 0.0;

  modulator dut (.clk(clk), .rst(rst), .vin(vin), .dout(dout));

  initial begin
    string input_file, output_file, trace_file, line;
    real period, half, level;
    int source, sink, trace, cycles;
    bit constant;

    // +input=FILE (one vin a line) or +dc=V with +cycles=N, +output=FILE, +period_ns, +trace=FILE
    if (!$value$plusargs("period_ns=%f", period)) period = 25.0;
    half = period / 2.0;
    if (get("t_transfer_ns") > half || get("t_sample_ns") > half)
      $fatal(1, "model: t_transfer_ns or t_sample_ns is longer than half the %g ns clock", period);

    constant = $value$plusargs("dc=%f", level);
    source = 0;
    if (constant) begin
      if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "model: +dc needs +cycles=N");
    end
    else begin
      if (!$value$plusargs("input=%s", input_file)) $fatal(1, "model: no +input=FILE or +dc=V given");
      source = $fopen(input_file, "r");
      if (source == 0) $fatal(1, "model: cannot open input %s", input_file);
      cycles = -1;
    end
    if (!$value$plusargs("output=%s", output_file)) $fatal(1, "model: no +output=FILE given");
    sink = $fopen(output_file, "w");
    if (sink == 0) $fatal(1, "model: cannot open output %s", output_file);
    trace = 0;
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = $fopen(trace_file, "w");
      if (trace == 0) $fatal(1, "model: cannot open trace %s", trace_file);
    end

    // two cycles of reset, released in p2
    repeat (2) begin
      #(half) clk = 1'b1;
      #(half) clk = 1'b0;
    end
    #(half / 2.0) rst = 1'b0;
    #(half / 2.0);

    for (int n = 0; cycles < 0 || n < cycles; n++) begin
      if (!constant) begin
        if ($fgets(line, source) == 0) break;
        if ($sscanf(line, "%f", level) != 1 || !numeric(line.substr(0, line.len() - 2)))
          $fatal(1, "model: %s line %0d is not a number", input_file, n + 1);
      end
      vin = level;
      clk = 1'b1;
      #(half / 2.0);
      $fwrite(sink, "%0d\n", dout ? 1 : -1);
      if (trace != 0) $fwrite(trace, "%.17e %.17e\n", dut.y1, dut.y2);
      #(half / 2.0) clk = 1'b0;
      #(half);
    end

    $fclose(sink);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
