// Conversions of the model behind the controller RTL, one a line of the input file.
`timescale 1ns / 1ps
module tonsi_model_bench;

  logic       clk = 1'b0, pd, mode = 1'b1, start = 1'b0;
  logic       cmp, done;
  logic [7:0] data;
  logic       gaf_en, gas_en, gbf_en, gbs_en, gpf_en, gps_en;
  logic       sa_en, sk_en, sb_en, sp_en, si_en, sr_en, sc_en, st_en;
  real        iin = 0.0, iref = 40e-6;
  real        period = 62.5, duty = 0.45;

  tonsi_ctrl controller (.*);

  tonsi_model loop (.*);

  // CLOCK
  // one phase a period, 16 MHz fast and 4 MHz slow
  always begin
    #(period * (1.0 - duty)) clk = 1'b1;
    #(period * duty) clk = 1'b0;
  end

  // CONVERSIONS
  // Each line holds the input current in A; the reference is +iref or 40 uA. START is
  // given after the last DONE, so every conversion samples its own input.
  initial begin
    string path, line;
    int    file, count, mode_value;
    real   value;
    // from x, so the controller sees a rising PD
    pd = 1'b1;
    mode_value = 1;
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "tonsi_model_bench: no +inputs=FILE");
    if ($value$plusargs("mode=%d", mode_value)) ;
    if ($value$plusargs("iref=%g", iref)) ;
    if ($value$plusargs("duty=%g", duty)) ;
    if (mode_value != 0 && mode_value != 1) $fatal(1, "tonsi_model_bench: mode is 0 or 1");
    mode   = mode_value[0];
    period = mode ? 62.5 : 250.0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tonsi_model_bench: cannot open %s", path);
    #(10 * period) pd = 1'b0;
    #(8 * period);
    count = 0;
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "%g", value) != 1) $fatal(1, "tonsi_model_bench: unparsed input line %s", line);
      @(negedge clk) iin = value;
      start = 1'b1;
      @(negedge clk) start = 1'b0;
      @(posedge done);
      @(negedge clk);
      if ($isunknown(data)) $fatal(1, "tonsi_model_bench: data unknown at input %g", value);
      $display("code %0d %0d", count, data);
      count++;
    end
    $fclose(file);
    $display("conversions = %0d", count);
    $display("contention = %0d", loop.contention);
    $finish;
  end

endmodule
