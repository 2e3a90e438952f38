// Self-checking testbench of the controller around the loop model.
`timescale 1ns / 1ps
module tonsi_ctrl_tb;

  // PINS
  logic       clk = 1'b0, pd = 1'bx, mode = 1'b1, start = 1'b0;
  logic       cmp, done;
  logic [7:0] data;
  logic       gaf_en, gas_en, gbf_en, gbs_en, gpf_en, gps_en;
  logic       sa_en, sk_en, sb_en, sp_en, si_en, sr_en, sc_en, st_en;
  real        iin = 0.0, iref = 40e-6;
  real        period = 62.5, duty = 0.45;

  tonsi_ctrl controller (.*);

  tonsi_model loop (.*);

`ifdef SDF
  initial $sdf_annotate(`SDF, controller);
`endif

  // CLOCK
  always begin
    #(period * (1.0 - duty)) clk = 1'b1;
    #(period * duty) clk = 1'b0;
  end

  // FAILURES
  int failures = 0;

  function automatic void fail(string what);
    failures++;
    if (failures <= 1000) $display("FAIL %0.3f ns, mode %b: %s", $realtime, mode, what);
  endfunction

  // EDGE LOG
  // Every enable edge goes to the log with PD and MODE, for the non-overlap finder.
  int          edge_file;
  logic [13:0] enables, logged;
  string       enable_names [14] = '{"st", "sc", "sr", "si", "sp", "sb", "sk", "sa",
                                     "gps", "gpf", "gbs", "gbf", "gas", "gaf"};

  assign enables = {gaf_en, gas_en, gbf_en, gbs_en, gpf_en, gps_en,
                    sa_en, sk_en, sb_en, sp_en, si_en, sr_en, sc_en, st_en};

  initial begin
    logged = 'x;
    wait (edge_file != 0);
    forever begin
      for (int k = 13; k >= 0; k--)
        if (enables[k] !== logged[k] && edge_file != 0)
          $fdisplay(edge_file, "%0.3f %s %b %b %b", $realtime, enable_names[k], enables[k], pd, mode);
      logged = enables;
      @(enables);
    end
  end

  // EXPECTED SEQUENCE
  // The rising edge that ends a phase advances the expectation; START counts when it is
  // sampled at an edge that ends a phase of an idle period or of period 8.
  typedef enum {DOWN, WAKING, RUNNING} state_t;

  state_t     state = DOWN;
  int         phase = 1;                 // 1 to 4
  int         step = 0;                  // 0 idle, 1 to 8 the period of a conversion
  logic       request = 1'b0;
  logic       closing = 1'b0;            // the period follows a period 8
  logic       decision = 1'b0;           // registered at the end of this period's phase 1
  logic [7:0] decisions = 8'd0;
  logic [7:0] expected_data = 8'd0;
  logic       data_known = 1'b0;         // expected_data holds; else any known DATA is taken once
  logic       expect_done = 1'b0;
  int         edges_since_release = 0;
  int         conversions = 0;
  real        conversion_input = 0.0;
  realtime    down_time = 0.0;

  // PD is asynchronous and may take a quarter of the fast period to spread
  localparam real SETTLE = 15.625;

  function automatic real reference();
    return mode ? iref : iref / 4.0;
  endfunction

  function automatic int ideal_code(real current);
    int code;
    code = $rtoi($floor(256.0 * current / reference()));
    return code < 0 ? 0 : code > 255 ? 255 : code;
  endfunction

  always @(posedge pd) begin
    state       = DOWN;
    request     = 1'b0;
    expect_done = 1'b0;
    data_known  = 1'b0;
  end

  always @(negedge pd) begin
    state = WAKING;
    edges_since_release = 0;
  end

  always @(posedge clk) begin
    if (state == WAKING) edges_since_release++;
    if (state == RUNNING) advance();
  end

  task automatic advance();
    logic accepting;
    accepting   = step == 0 || step == 8;
    expect_done = 1'b0;
    if (phase == 1) begin
      if (cmp !== 1'b0 && cmp !== 1'b1) fail($sformatf("the model gave no decision in period %0d", step));
      decision = cmp;
      if (step >= 2) decisions[9 - step] = cmp;
      if (closing) begin
        expected_data = {decisions[7:1], cmp};
        data_known    = 1'b1;
        expect_done   = 1'b1;
        conversions++;
        if (expected_data != ideal_code(conversion_input))
          fail($sformatf("conversion of %0.4f uA gave decisions %0d, ideal code %0d",
                         conversion_input * 1e6, expected_data, ideal_code(conversion_input)));
      end
    end
    if (step == 1 && phase == 3) conversion_input = iin;
    if (phase < 4) begin
      if (start && accepting) request = 1'b1;
      phase++;
    end else begin
      closing = step == 8;
      if (step >= 1 && step < 8) step++;
      else if (request || (start && accepting)) step = 1;
      else step = 0;
      request = 1'b0;
      phase   = 1;
    end
  endtask

  // CONVERSION TABLE
  // steering a k b p i r c, then gates a b p, for the phase that CLK's high half belongs to
  typedef struct packed {
    logic a, k, b, p, i, r, c;
    logic gate_a, gate_b, gate_p;
  } table_t;

  function automatic table_t expected_phase(int period_step, int phase_number, logic bit_value);
    table_t row;
    row = '0;
    if (phase_number == 1) begin
      row.p = 1; row.r = 1; row.c = 1;
      row.gate_a = 1; row.gate_b = 1;
    end else if (period_step == 0) begin
      // idle: every cell off S sampling zero, the comparator holding S
      row.c = 1;
      row.gate_a = 1; row.gate_b = 1; row.gate_p = 1;
    end else if (period_step == 1) begin
      case (phase_number)
        2: begin row.i = 1; row.a = 1; row.gate_a = 1; row.gate_b = 1; row.gate_p = 1; end
        3: begin row.i = 1; row.k = 1; row.b = 1; row.gate_b = 1; row.gate_p = 1; end
        4: begin row.a = 1; row.b = 1; row.p = 1; row.gate_p = 1; end
      endcase
    end else begin
      case (phase_number)
        2: begin row.p = 1; row.a = 1; row.r = bit_value; row.gate_a = 1; row.gate_b = 1; end
        3: begin row.p = 1; row.k = 1; row.b = 1; row.r = bit_value; row.gate_b = 1; end
        4: begin row.p = 1; row.a = 1; row.b = 1; row.gate_p = 1; end
      endcase
    end
    return row;
  endfunction

  // CHECKS
  // one in the middle of each half of CLK
  always @(posedge clk) begin
    #(period * duty * 0.5);
    check(1'b1);
  end

  always @(negedge clk) begin
    #(period * (1.0 - duty) * 0.5);
    check(1'b0);
  end

  function automatic void compare(string name, logic actual, logic wanted, logic high);
    string half;
    if (high) half = "high";
    else      half = "low";
    if (actual !== wanted)
      fail($sformatf("%s is %b, expected %b in period %0d, phase %0d, %s half",
                     name, actual, wanted, step, phase, half));
  endfunction

  function automatic logic quiet();
    return enables === 14'd0 && done === 1'b0;
  endfunction

  function automatic void check(logic high);
    table_t row;
    logic   strobe;
    if (pd) begin
      if ($realtime > down_time + SETTLE && !quiet()) fail($sformatf("enables %b, done %b in power-down", enables, done));
      return;
    end
    if (state == WAKING) begin
      if (high && sp_en === 1'b1 && sr_en === 1'b1 && sc_en === 1'b1) begin
        state   = RUNNING;
        phase   = 1;
        step    = 0;
        closing = 1'b0;
        request = 1'b0;
      end else begin
        if (!quiet()) fail($sformatf("enables %b before the sequence starts", enables));
        if (edges_since_release > 4) begin
          fail("no phase 1 within four CLK periods of release");
          state = DOWN;
        end
        return;
      end
    end
    if (state != RUNNING) return;

    row = expected_phase(step, phase, decision);
    compare("sa_en", sa_en, row.a, high);
    compare("sk_en", sk_en, row.k, high);
    compare("sb_en", sb_en, row.b, high);
    compare("sp_en", sp_en, row.p, high);
    compare("si_en", si_en, row.i, high);
    compare("sr_en", sr_en, row.r, high);
    compare("sc_en", sc_en, row.c, high);
    compare("gaf_en", gaf_en, high && row.gate_a && mode, high);
    compare("gas_en", gas_en, high && row.gate_a && !mode, high);
    compare("gbf_en", gbf_en, high && row.gate_b && mode, high);
    compare("gbs_en", gbs_en, high && row.gate_b && !mode, high);
    compare("gpf_en", gpf_en, high && row.gate_p && mode, high);
    compare("gps_en", gps_en, high && row.gate_p && !mode, high);

    // the strobe rises at the falling edge of phase 1 and falls at that of phase 2
    strobe = (phase == 1 && !high) || (phase == 2 && high);
    compare("st_en", st_en, strobe, high);

    compare("done", done, expect_done, high);
    if (!data_known) begin
      if ($isunknown(data)) fail("DATA unknown after power-down");
      else begin
        expected_data = data;
        data_known    = 1'b1;
      end
    end else if (data !== expected_data)
      fail($sformatf("DATA is %0d, expected %0d in period %0d, phase %0d", data, expected_data, step, phase));
  endfunction

  // POWER-DOWN QUIET
  // after PD has spread, no output moves
  always @(enables or data or done)
    if (pd === 1'b1 && $realtime > down_time + SETTLE)
      fail($sformatf("output moved in power-down: enables %b, done %b, DATA %0d", enables, done, data));

  // STIMULUS HELPERS
  function automatic real centre(int code);
    return (code + 0.5) * reference() / 256.0;
  endfunction

  task automatic wait_phase(int want_step, int want_phase);
    int cycles;
    cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (!(state == RUNNING && step == want_step && phase == want_phase) && cycles < 200);
    if (cycles >= 200) fail($sformatf("timed out waiting for period %0d, phase %0d", want_step, want_phase));
  endtask

  task automatic wait_busy();
    int cycles;
    cycles = 0;
    while (!(state == RUNNING && step != 0) && cycles < 200) begin
      @(negedge clk);
      cycles++;
    end
    if (cycles >= 200) fail("timed out waiting for a conversion");
  endtask

  task automatic wait_idle();
    wait_phase(0, 4);
  endtask

  // START for one CLK period, sampled at the edge that ends this phase
  task automatic pulse_start(int want_step, int want_phase);
    wait_phase(want_step, want_phase);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic convert(int code);
    int earlier;
    wait_idle();
    iin     = centre(code);
    earlier = conversions;
    pulse_start(0, 1);
    wait_busy();
    wait_idle();
    if (conversions != earlier + 1) fail($sformatf("code %0d: %0d conversions, expected one", code, conversions - earlier));
  endtask

  // the time is set first, so that the quiet check never sees PD before it
  task automatic power_down();
    down_time = $realtime;
    pd        = 1'b1;
  endtask

  task automatic power_up();
    #(period * (1.0 - duty) * 0.37) pd = 1'b0;
    wait_idle();
  endtask

  // SCENARIOS
  task automatic single_conversions();
    int codes [12] = '{0, 1, 2, 3, 85, 127, 128, 129, 170, 253, 254, 255};
    foreach (codes[n]) convert(codes[n]);
  endtask

  // START held high: each conversion takes its next input in period 2
  task automatic back_to_back();
    int codes [6] = '{129, 254, 1, 128, 255, 0};
    int earlier;
    wait_idle();
    earlier = conversions;
    iin = centre(codes[0]);
    start = 1'b1;
    for (int n = 1; n < 6; n++) begin
      wait_phase(2, 1);
      iin = centre(codes[n]);
    end
    wait_phase(2, 1);
    start = 1'b0;
    wait_idle();
    if (conversions != earlier + 6) fail($sformatf("START held: %0d conversions, expected 6", conversions - earlier));
  endtask

  // START pulsed in each phase of each period, and in each phase while idle
  task automatic start_in_every_period();
    int earlier, wanted;
    for (int p = 1; p <= 8; p++)
      for (int q = 1; q <= 4; q++) begin
        wait_idle();
        iin     = centre(37 * p + 11 * q);
        earlier = conversions;
        pulse_start(0, 2);
        pulse_start(p, q);
        wait_idle();
        wanted = p == 8 ? 2 : 1;
        if (conversions != earlier + wanted)
          fail($sformatf("START in period %0d, phase %0d: %0d conversions, expected %0d",
                         p, q, conversions - earlier, wanted));
      end
    for (int q = 1; q <= 4; q++) begin
      wait_idle();
      iin     = centre(200 + q);
      earlier = conversions;
      pulse_start(0, q);
      wait_busy();
      wait_idle();
      if (conversions != earlier + 1) fail($sformatf("START in idle phase %0d: no conversion", q));
    end
  endtask

  // PD in the middle of a conversion, asserted and released in either half of CLK
  task automatic power_down_during(int p, int q, logic assert_high, logic release_high);
    int earlier;
    wait_idle();
    iin = centre(77);
    pulse_start(0, 1);
    wait_phase(p, q);
    earlier = conversions;
    if (assert_high) @(posedge clk) #(period * duty * 0.3) power_down();
    else #(period * (1.0 - duty) * 0.4) power_down();
    repeat (6) @(negedge clk);
    if (release_high) @(posedge clk) #(period * duty * 0.6) pd = 1'b0;
    else #(period * (1.0 - duty) * 0.3) pd = 1'b0;
    wait_idle();
    if (conversions != earlier) fail("a conversion closed across power-down");
    convert(178);
    convert(51);
  endtask

  task automatic run_mode();
    single_conversions();
    back_to_back();
    start_in_every_period();
    power_down_during(4, 2, 1'b1, 1'b0);
    power_down_during(8, 4, 1'b0, 1'b1);
    power_down_during(1, 3, 1'b1, 1'b1);
  endtask

  // MODE only changes in power-down, with the clock of that mode
  task automatic change_mode(logic new_mode);
    wait_idle();
    #(period * (1.0 - duty) * 0.2) power_down();
    repeat (3) @(negedge clk);
    mode   = new_mode;
    period = new_mode ? 62.5 : 250.0;
    repeat (3) @(negedge clk);
    power_up();
  endtask

  initial begin
    string path;
    if (!$value$plusargs("duty=%g", duty)) $fatal(1, "tonsi_ctrl_tb: no +duty=FRACTION");
    if (duty < 0.3 || duty > 0.7) $fatal(1, "tonsi_ctrl_tb: duty %g is not a fraction near one half", duty);
    if (!$value$plusargs("edges=%s", path)) $fatal(1, "tonsi_ctrl_tb: no +edges=FILE");
    edge_file = $fopen(path, "w");
    if (edge_file == 0) $fatal(1, "tonsi_ctrl_tb: cannot write %s", path);

    // PD starts unknown, so that its assertion is an edge for the controller
    #1 power_down();
    repeat (8) @(negedge clk);
    power_up();
    run_mode();
    change_mode(1'b0);
    run_mode();
    change_mode(1'b1);
    convert(200);

    $fclose(edge_file);
    edge_file = 0;
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $display("bench finished");
    $finish;
  end

  // WATCHDOG
  initial begin
    #50ms;
    fail("the bench ran past 50 ms");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
