`timescale 1ns/1ps
// Real-number model of one stimulator channel and its electrode. The parameter file is named by
// the plusarg +stim_params=FILE and read at time 0; model/fit.py writes it from the block runs of
// the model bench. docs/model.md gives the equations.
//
// The electrode state is integrated exactly (exponential solution) at every input change and
// every STEP after the latest change of a switch input, so v_dl and q_tissue are exact at those
// instants, and i_tissue is the current just after them. Driven by a sequencer, that is every
// clock edge.
module stim_channel_model #(
  parameter real STEP = 1000.0   // ns; 1 us divided by a whole number
) (
  input  real  vin,        // pixel voltage, V
  input  logic range_q,    // 1: 100 uA range
  input  logic pch, pref, nch, nref, shrt,
  input  logic wake,       // pixel awake; asleep the sink carries no current
  output real  i_tissue,   // A, CH to REF through the tissue; negative while cathodic
  output real  v_dl,       // V across the double layer
  output real  q_tissue    // C, integral of i_tissue from time 0
);

  localparam int NPOINT = 64;   // table points a range can hold

  typedef enum logic [1:0] {Open, Cathodic, Anodic, Shorting} mode_t;

  // parameters; index 1 is the 100 uA range, 0 the 25 uA range
  real rt, cdl, rf, r_short;
  real gain [0:1];
  real offset [0:1];
  real izero [0:1];
  real v_ref [0:1];
  real i_edge [0:1];
  real q_cath_on [0:1];
  real q_cath_off [0:1];
  real q_anod_on [0:1];
  real q_anod_off [0:1];
  real point_v [0:2*NPOINT-1];
  real point_inl [0:2*NPOINT-1];
  real point_g [0:2*NPOINT-1];
  int  points [0:1];
  logic ready = 1'b0;

  // electrode state and the rates of the mode in force: i_tissue = j - k v_dl
  real   v, q, t_last;
  real   j, k;
  real   amp;
  mode_t mode;

  // a whole word as a number
  function automatic real number(input string word, input string line);
    real   value;
    string rest;
    if ($sscanf(word, "%g%s", value, rest) != 1) $fatal(1, "stim_channel_model: not a number in: %s", line);
    return value;
  endfunction

  // parameter file: four electrode and switch values, nine values and a table for each range
  initial begin : read_parameters
    string   path, line, key, base, word1, word2, word3, word4;
    int      fd, n, r, slot;
    real     a, b, c;
    bit [21:0] seen;
    seen = '0;
    points[0] = 0;
    points[1] = 0;
    if (!$value$plusargs("stim_params=%s", path)) $fatal(1, "stim_channel_model: no +stim_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "stim_channel_model: cannot open %s", path);
    while ($fgets(line, fd)) begin
      n = $sscanf(line, "%s %s %s %s %s", key, word1, word2, word3, word4);
      if (n < 1 || key.substr(0, 0) == "#") continue;
      if (n >= 2) a = number(word1, line);
      if (n >= 4) begin
        b = number(word2, line);
        c = number(word3, line);
      end
      r = -1;
      base = key;
      if (key.len() > 3 && key.substr(key.len() - 3, key.len() - 1) == "_hi") r = 1;
      if (key.len() > 3 && key.substr(key.len() - 3, key.len() - 1) == "_lo") r = 0;
      if (r >= 0) base = key.substr(0, key.len() - 4);
      slot = -1;
      if (r >= 0 && base == "point" && n == 4) begin
        if (points[r] == NPOINT) $fatal(1, "stim_channel_model: more than %0d points in %s", NPOINT, path);
        if (points[r] > 0 && a <= point_v[r*NPOINT + points[r] - 1])
          $fatal(1, "stim_channel_model: points out of order in %s: %s", path, line);
        point_v[r*NPOINT + points[r]] = a;
        point_inl[r*NPOINT + points[r]] = b;
        point_g[r*NPOINT + points[r]] = c;
        points[r] += 1;
        continue;
      end
      if (r < 0 && n == 2) begin
        if (key == "rt") begin rt = a; slot = 0; end
        else if (key == "cdl") begin cdl = a; slot = 1; end
        else if (key == "rf") begin rf = a; slot = 2; end
        else if (key == "r_short") begin r_short = a; slot = 3; end
      end
      if (r >= 0 && n == 2) begin
        if (base == "gain") begin gain[r] = a; slot = 4; end
        else if (base == "offset") begin offset[r] = a; slot = 5; end
        else if (base == "izero") begin izero[r] = a; slot = 6; end
        else if (base == "v_ref") begin v_ref[r] = a; slot = 7; end
        else if (base == "i_edge") begin i_edge[r] = a; slot = 8; end
        else if (base == "q_cath_on") begin q_cath_on[r] = a; slot = 9; end
        else if (base == "q_cath_off") begin q_cath_off[r] = a; slot = 10; end
        else if (base == "q_anod_on") begin q_anod_on[r] = a; slot = 11; end
        else if (base == "q_anod_off") begin q_anod_off[r] = a; slot = 12; end
        if (slot >= 0) slot += 9 * r;
      end
      if (slot < 0) $fatal(1, "stim_channel_model: unreadable line in %s: %s", path, line);
      if (seen[slot]) $fatal(1, "stim_channel_model: %s given twice in %s", key, path);
      seen[slot] = 1'b1;
    end
    $fclose(fd);
    if (seen != '1 || points[0] < 2 || points[1] < 2)
      $fatal(1, "stim_channel_model: %s lacks values (found %b) or table points (%0d, %0d)", path,
             seen, points[1], points[0]);
    if (rt <= 0 || cdl <= 0 || rf <= 0 || r_short <= 0 || i_edge[0] <= 0 || i_edge[1] <= 0)
      $fatal(1, "stim_channel_model: a resistance, the capacitance or an edge current is not positive in %s", path);
    v = 0.0;
    q = 0.0;
    t_last = 0.0;
    mode = Open;
    j = 0.0;
    k = 0.0;
    amp = 0.0;
    rates();
    ready = 1'b1;
  end

  // table value at x by linear interpolation, held beyond the ends
  function automatic real lookup(input int r, input real x, input bit conductance);
    int  i, base;
    real x0, x1, y0, y1;
    base = r * NPOINT;
    if (x <= point_v[base]) return conductance ? point_g[base] : point_inl[base];
    for (i = 1; i < points[r]; i++) begin
      if (x <= point_v[base + i]) begin
        x0 = point_v[base + i - 1];
        x1 = point_v[base + i];
        y0 = conductance ? point_g[base + i - 1] : point_inl[base + i - 1];
        y1 = conductance ? point_g[base + i] : point_inl[base + i];
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
      end
    end
    return conductance ? point_g[base + points[r] - 1] : point_inl[base + points[r] - 1];
  endfunction

  // sink current at the reference electrode voltage: gain, offset and INL above the first table
  // point; from the current at zero input up to the first point
  function automatic real current_at(input int r, input real x);
    real x1, i1;
    x1 = point_v[r * NPOINT];
    if (x >= x1) return gain[r] * x + offset[r] + lookup(r, x, 1'b0);
    i1 = gain[r] * x1 + offset[r] + lookup(r, x1, 1'b0);
    if (x <= 0.0) return izero[r];
    return izero[r] + (i1 - izero[r]) * x / x1;
  endfunction

  // Integrate from t_last to now with the mode in force: C dv/dt = j - (k + 1/rf) v, whose
  // solution relaxes to v_end with time constant tau. A step of STEP reuses its coefficients.
  real v_end, tau, decay_step, span_step;

  task rates;
    v_end = j / (k + 1.0 / rf);
    tau = cdl / (k + 1.0 / rf);
    decay_step = $exp(-STEP * 1e-9 / tau);
    span_step = tau * (1.0 - decay_step);
  endtask

  task advance;
    real dt, decay, span;
    dt = ($realtime - t_last) * 1e-9;
    if (dt > 0.0) begin
      if ($realtime - t_last == STEP) begin
        decay = decay_step;
        span = span_step;
      end else begin
        decay = $exp(-dt / tau);
        span = tau * (1.0 - decay);
      end
      q = q + j * dt - k * (v_end * dt + (v - v_end) * span);
      v = v_end + (v - v_end) * decay;
      t_last = $realtime;
    end
    i_tissue = j - k * v;
    v_dl = v;
    q_tissue = q;
  endtask

  // charge moved through the tissue at a phase edge, scaled with the phase amplitude
  task automatic phase_edge(input real charge, input int r);
    q = q + charge * amp / i_edge[r];
    v = v + charge * amp / i_edge[r] / cdl;
  endtask

  // Mode and rates from the switch inputs. The sink conductance g acts across CH and REF, so
  // with the tissue in series it appears as k = g / (1 + g rt) across the double layer.
  task automatic switch_inputs;
    mode_t next;
    int    r;
    real   g;
    r = (range_q === 1'b1);
    if (shrt === 1'b1) next = Shorting;
    else if (pref === 1'b1 && nch === 1'b1 && pch !== 1'b1 && nref !== 1'b1) next = Cathodic;
    else if (pch === 1'b1 && nref === 1'b1 && pref !== 1'b1 && nch !== 1'b1) next = Anodic;
    else next = Open;

    if (mode == Cathodic && next != Cathodic) phase_edge(q_cath_off[r], r);
    if (mode == Anodic && next != Anodic) phase_edge(q_anod_off[r], r);

    g = 0.0;
    amp = 0.0;
    if (wake === 1'b1) begin
      g = lookup(r, vin, 1'b1);
      amp = (current_at(r, vin) + g * v_ref[r]) / (1.0 + g * rt);
    end
    case (next)
      Cathodic: begin j = -amp; k = g / (1.0 + g * rt); end
      Anodic:   begin j = amp;  k = g / (1.0 + g * rt); end
      Shorting: begin j = 0.0;  k = 1.0 / (rt + 2.0 * r_short); end
      default:  begin j = 0.0;  k = 0.0; end
    endcase
    rates();

    if (next == Cathodic && mode != Cathodic) phase_edge(q_cath_on[r], r);
    if (next == Anodic && mode != Anodic) phase_edge(q_anod_on[r], r);
    mode = next;
  endtask

  always @(vin, range_q, pch, pref, nch, nref, shrt, wake, ready) begin
    if (ready) begin
      advance();
      switch_inputs();
      advance();
    end
  end

  // Steps run from the latest change of a switch input, so they fall on the sequencer's clock
  // edges whatever the clock's phase.
  always begin : steps
    wait (ready);
    forever begin
      #(STEP);
      advance();
    end
  end

  always @(range_q, pch, pref, nch, nref, shrt, wake) disable steps;

endmodule
