// Reset test of the controller: no output may be unknown once power-down has been asserted.
`timescale 1ns / 1ps
module tonsi_ctrl_reset_tb;

  // PINS
  // CLK and PD start unknown, and so does every register
  logic       clk = 1'bx, pd = 1'bx, mode = 1'b1, start = 1'b0, cmp = 1'b0;
  logic       done;
  logic [7:0] data;
  logic       gaf_en, gas_en, gbf_en, gbs_en, gpf_en, gps_en;
  logic       sa_en, sk_en, sb_en, sp_en, si_en, sr_en, sc_en, st_en;
  real        period = 62.5, duty = 0.45;

  tonsi_ctrl controller (.*);

`ifdef SDF
  initial $sdf_annotate(`SDF, controller);
`endif

  logic [22:0] outputs;
  string       output_names [23] = '{"data[0]", "data[1]", "data[2]", "data[3]", "data[4]", "data[5]",
                                     "data[6]", "data[7]", "done", "st_en", "sc_en", "sr_en", "si_en",
                                     "sp_en", "sb_en", "sk_en", "sa_en", "gps_en", "gpf_en", "gbs_en",
                                     "gbf_en", "gas_en", "gaf_en"};

  assign outputs = {gaf_en, gas_en, gbf_en, gbs_en, gpf_en, gps_en,
                    sa_en, sk_en, sb_en, sp_en, si_en, sr_en, sc_en, st_en, done, data};

  // UNKNOWN OUTPUTS
  // Every output bit is sampled at each change and in both halves of CLK, from a quarter of the fast
  // period after PD rises, the time that the asynchronous PD may take to spread.
  logic [22:0] unknown = '0;
  logic        watching = 1'b0;
  int          samples = 0;

  function automatic void sample();
    if (!watching) return;
    samples++;
    for (int k = 0; k < 23; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
  endfunction

  always @(outputs) sample();
  always @(posedge clk) #(period * duty * 0.5) sample();
  always @(negedge clk) #(period * (1.0 - duty) * 0.5) sample();

  // COMPARATOR
  // known decisions that change at every falling edge
  int pattern = 7;

  always @(negedge clk) begin
    pattern = pattern * 1103515245 + 12345;
    cmp     = pattern[16];
  end

  initial begin
    real first_edge, assert_at, release_at;
    int  mode_value, released_high;
    if (!$value$plusargs("mode=%d", mode_value)) $fatal(1, "tonsi_ctrl_reset_tb: no +mode=0|1");
    mode   = mode_value[0];
    period = mode ? 62.5 : 250.0;
    if (!$value$plusargs("release_high=%d", released_high)) $fatal(1, "tonsi_ctrl_reset_tb: no +release_high=0|1");
    if (!$value$plusargs("first_edge=%g", first_edge)) $fatal(1, "tonsi_ctrl_reset_tb: no +first_edge=NS");

    // PD asserted while CLK is still unknown
    #(first_edge * 0.4) pd = 1'b1;
    assert_at = $realtime;
    fork
      begin
        #(first_edge * 0.6);
        forever begin
          clk = 1'b1;
          #(period * duty);
          clk = 1'b0;
          #(period * (1.0 - duty));
        end
      end
    join_none
    #15.625 watching = 1'b1;
    sample();

    // release in the chosen half of CLK, then run two conversions
    repeat (6) @(negedge clk);
    if (released_high != 0) @(posedge clk) #(period * duty * 0.4) pd = 1'b0;
    else #(period * (1.0 - duty) * 0.6) pd = 1'b0;
    release_at = $realtime;
    repeat (8) @(negedge clk);
    start = 1'b1;
    repeat (80) @(negedge clk);
    start = 1'b0;
    repeat (40) @(negedge clk);

    for (int k = 0; k < 23; k++)
      if (unknown[k]) $display("FAIL reset test: %s unknown after reset", output_names[k]);
    $display("PD at %0.3f ns, released at %0.3f ns, %0d samples", assert_at, release_at, samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    $display("reset test finished");
    $finish;
  end

endmodule
