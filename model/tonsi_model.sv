// Real-number model of the analog loop behind the controller's enables.
module tonsi_model (
  input  logic gaf_en, gas_en, gbf_en, gbs_en, gpf_en, gps_en,   // gate enables of A, B, P (fast, slow)
  input  logic sa_en, sk_en, sb_en, sp_en, si_en, sr_en, sc_en, st_en,
  input  logic mode,
  input  logic pd,     // power-down, high; its release starts the wake that the start table holds
  input  real  iin,    // current into IIN, A
  input  real  iref,   // current into IREF, A
  output logic cmp
);

  localparam int POINTS = 16;

  // PARAMETERS
  // Currents in A. The file gives one mode's figures; with no file the loop is ideal.
  real input_ratio_error     = 0.0;   // output / pin - 1
  real input_offset          = 0.0;
  real reference_ratio_error = 0.0;   // output / (share x pin) - 1
  real threshold             = 0.0;   // net current into S at the decision boundary
  // A's and B's own errors stay zero from the block runs: the doubling bench reads them in P's curve
  real offset_a              = 0.0;
  real offset_b              = 0.0;
  real noise_a               = 0.0;   // rms of one sample
  real noise_b               = 0.0;
  real noise_p               = 0.0;
  real doubling_current [1:POINTS];   // A + B as P samples it
  real doubling_error   [1:POINTS];   // A + B - P's held current
  int  doubling_points       = 0;
  // The input mirror's output above its line in A's and B's windows of the first conversion after
  // release, against the pin current: its amplifiers are still settling from power-down.
  real start_current    [1:POINTS];
  real start_excess_a   [1:POINTS];
  real start_excess_b   [1:POINTS];
  int  start_points          = 0;
  int  parameter_mode        = -1;    // -1: the file names no mode
  int  seed                  = 1;

  // HELD CURRENTS
  real held_a = 0.0;
  real held_b = 0.0;
  real held_p = 0.0;
  int  contention = 0;                // samples taken with two cells following S at once
  logic first_conversion = 1'b0;      // from release until the input first leaves S

  logic gate_a, gate_b, gate_p;
  logic on_a, on_b, on_p;

  // either mode's switch samples; the parameters are this mode's
  assign gate_a = gaf_en | gas_en;
  assign gate_b = gbf_en | gbs_en;
  assign gate_p = gpf_en | gps_en;
  assign on_a   = sa_en & !sk_en;
  assign on_b   = sb_en;
  assign on_p   = sp_en;

  // MIRRORS
  typedef enum {NONE, CELL_A, CELL_B, CELL_P} cell_t;

  // linear between the measured points, flat beyond the ends
  function automatic real start_excess(real current, cell_t sampling);
    int k;
    real low, high;
    if (start_points == 0 || (sampling != CELL_A && sampling != CELL_B)) return 0.0;
    if (current <= start_current[1])
      return sampling == CELL_A ? start_excess_a[1] : start_excess_b[1];
    for (k = 2; k <= start_points; k++)
      if (current <= start_current[k]) begin
        low  = sampling == CELL_A ? start_excess_a[k - 1] : start_excess_b[k - 1];
        high = sampling == CELL_A ? start_excess_a[k] : start_excess_b[k];
        return low + (high - low) * (current - start_current[k - 1]) / (start_current[k] - start_current[k - 1]);
      end
    return sampling == CELL_A ? start_excess_a[start_points] : start_excess_b[start_points];
  endfunction

  // the input as the sampling cell takes it
  function automatic real mirrored_input(cell_t sampling);
    real line;
    line = iin * (1.0 + input_ratio_error) + input_offset;
    return first_conversion ? line + start_excess(iin, sampling) : line;
  endfunction

  function automatic real mirrored_reference();
    return iref * (mode ? 1.0 : 0.25) * (1.0 + reference_ratio_error);
  endfunction

  // CURRENT INTO S
  // Each held cell and mirror on S, signed into S. A cell that samples follows the rest, so it is
  // left out, and so is the cell whose gate has just opened.

  function automatic real held_into_s(cell_t except);
    real total;
    total = 0.0;
    if (on_p && !gate_p && except != CELL_P) total += held_p;
    if (on_a && !gate_a && except != CELL_A) total -= held_a;
    if (on_b && !gate_b && except != CELL_B) total -= held_b;
    if (si_en)                               total += mirrored_input(except);
    if (sr_en)                               total -= mirrored_reference();
    return total;
  endfunction

  function automatic int followers();
    return (on_a && gate_a) + (on_b && gate_b) + (on_p && gate_p);
  endfunction

  // DOUBLING ERROR
  // linear between the measured points, flat beyond the ends
  function automatic real doubling(real current);
    int k;
    if (doubling_points == 0) return 0.0;
    if (current <= doubling_current[1]) return doubling_error[1];
    for (k = 2; k <= doubling_points; k++)
      if (current <= doubling_current[k])
        return doubling_error[k - 1] + (doubling_error[k] - doubling_error[k - 1])
               * (current - doubling_current[k - 1]) / (doubling_current[k] - doubling_current[k - 1]);
    return doubling_error[doubling_points];
  endfunction

  // NOISE
  // Box-Muller on the seeded generator; the uniform draws never reach zero
  function automatic real gaussian();
    real first, second;
    first  = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // SAMPLING
  // A cell on S whose gate opens holds what the others demanded; one off S holds zero signal.
  // Two cells that follow S at once share the demand, which the controller never asks for.
  function automatic real demand(cell_t sampling, logic on_s, int sign);
    if (!on_s) return 0.0;
    if (followers() > 0) begin
      contention++;
      return sign * held_into_s(sampling) / (followers() + 1);
    end
    return sign * held_into_s(sampling);
  endfunction

  always @(negedge gate_a) held_a = demand(CELL_A, on_a, 1) + (on_a ? offset_a : 0.0) + noise_a * gaussian();
  always @(negedge gate_b) held_b = demand(CELL_B, on_b, 1) + (on_b ? offset_b : 0.0) + noise_b * gaussian();

  always @(negedge gate_p) begin
    real target;
    target = demand(CELL_P, on_p, -1);
    held_p = target - (on_p ? doubling(target) : 0.0) + noise_p * gaussian();
  end

  // WAKE
  always @(negedge pd) first_conversion = 1'b1;
  always @(negedge si_en) first_conversion = 1'b0;

  // COMPARATOR
  // decides at the strobe on the net current into S; with its input switch open there is no decision
  always @(posedge st_en) begin
    if (parameter_mode >= 0 && mode !== parameter_mode[0])
      $fatal(1, "tonsi_model: parameters of mode %0d in a mode %b run", parameter_mode, mode);
    if (sc_en !== 1'b1) cmp = 1'bx;
    else begin
      real net;
      net = followers() > 0 ? 0.0 : held_into_s(NONE);
      cmp = net >= threshold;
    end
  end

  initial cmp = 1'b0;

  // PARAMETER FILE
  task automatic read_parameters(string path);
    int    file, index, line_number, previous;
    string line, name, rest;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tonsi_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      name = "";
      rest = "";
      if ($sscanf(line, "%s", name) < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %g %s", name, value, rest) != 2)
        $fatal(1, "tonsi_model: %s line %0d is not `name value`: %s", path, line_number, line);
      if (value != value) $fatal(1, "tonsi_model: %s line %0d is not a number", path, line_number);
      if (name == "input_ratio_error") input_ratio_error = value;
      else if (name == "input_offset") input_offset = value;
      else if (name == "reference_ratio_error") reference_ratio_error = value;
      else if (name == "threshold") threshold = value;
      else if (name == "offset_a") offset_a = value;
      else if (name == "offset_b") offset_b = value;
      else if (name == "noise_a") noise_a = value;
      else if (name == "noise_b") noise_b = value;
      else if (name == "noise_p") noise_p = value;
      else if (name == "mode") begin
        if (value != 0.0 && value != 1.0) $fatal(1, "tonsi_model: %s line %0d: mode is 0 or 1", path, line_number);
        parameter_mode = int'(value);
      end
      else if ($sscanf(name, "start_current_%d", index) == 1 && index >= 1 && index <= POINTS
               && name == $sformatf("start_current_%0d", index)) begin
        start_current[index] = value;
        if (index > start_points) start_points = index;
      end
      else if ($sscanf(name, "start_excess_a_%d", index) == 1 && index >= 1 && index <= POINTS
               && name == $sformatf("start_excess_a_%0d", index)) begin
        start_excess_a[index] = value;
        if (index > start_points) start_points = index;
      end
      else if ($sscanf(name, "start_excess_b_%d", index) == 1 && index >= 1 && index <= POINTS
               && name == $sformatf("start_excess_b_%0d", index)) begin
        start_excess_b[index] = value;
        if (index > start_points) start_points = index;
      end
      else if ($sscanf(name, "doubling_current_%d", index) == 1 && index >= 1 && index <= POINTS
               && name == $sformatf("doubling_current_%0d", index)) begin
        doubling_current[index] = value;
        if (index > doubling_points) doubling_points = index;
      end
      else if ($sscanf(name, "doubling_error_%d", index) == 1 && index >= 1 && index <= POINTS
               && name == $sformatf("doubling_error_%0d", index)) begin
        doubling_error[index] = value;
        if (index > doubling_points) doubling_points = index;
      end
      else $fatal(1, "tonsi_model: %s line %0d: unknown name %s", path, line_number, name);
    end
    $fclose(file);
    if (noise_a < 0.0 || noise_b < 0.0 || noise_p < 0.0) $fatal(1, "tonsi_model: a noise rms is negative");
    // every point needs both halves, in rising current
    for (index = 1; index <= doubling_points; index++) begin
      if (doubling_current[index] != doubling_current[index] || doubling_error[index] != doubling_error[index])
        $fatal(1, "tonsi_model: doubling point %0d lacks its current or its error", index);
      if (index > 1 && doubling_current[index] <= doubling_current[index - 1])
        $fatal(1, "tonsi_model: doubling currents do not rise at point %0d", index);
    end
    for (index = 1; index <= start_points; index++) begin
      if (start_current[index] != start_current[index] || start_excess_a[index] != start_excess_a[index]
          || start_excess_b[index] != start_excess_b[index])
        $fatal(1, "tonsi_model: start point %0d lacks its current or an excess", index);
      if (index > 1 && start_current[index] <= start_current[index - 1])
        $fatal(1, "tonsi_model: start currents do not rise at point %0d", index);
    end
  endtask

  initial begin
    string path;
    int    index;
    // NaN marks a point that the file has not given
    for (index = 1; index <= POINTS; index++) begin
      doubling_current[index] = 0.0 / 0.0;
      doubling_error[index]   = 0.0 / 0.0;
      start_current[index]    = 0.0 / 0.0;
      start_excess_a[index]   = 0.0 / 0.0;
      start_excess_b[index]   = 0.0 / 0.0;
    end
    if ($value$plusargs("seed=%d", seed)) ;
    if ($value$plusargs("params=%s", path)) read_parameters(path);
  end

endmodule
