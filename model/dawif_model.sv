// Real-number model of the DAWIF pair, advancing one modulator clock at each rising edge of clk.

`timescale 1ns / 1ps

module dawif_model (
  input  logic       clk,      // modulator clock, 21.07 MHz
  input  logic       rst_n,    // active low, clears the loop state and the clock count
  input  logic [4:0] trim,     // Q ladder code, 16 nominal
  input  logic [1:0] lo_mode,  // LO_RUNNING, LO_STRAIGHT or LO_CROSSED
  output logic       bit_i,    // I comparator decision of the last rising edge
  output logic       bit_q     // Q comparator decision
);

  // LO MODES
  localparam logic [1:0] LO_RUNNING  = 2'd0;
  localparam logic [1:0] LO_STRAIGHT = 2'd1;  // lo1 and lo2 held high
  localparam logic [1:0] LO_CROSSED  = 2'd2;  // lo3 and lo4 held high

  // Currents are integrated exactly within a step and every LO and DAC edge is cut where it
  // falls, so the steps only carry the leaks and the gm-C. Against 64 steps, 32 read the ideal
  // loop's in-band noise within 0.05 dB, and one die's image rejection within 0.3 dB and SNDR
  // within its spread over tone phases (60.5 to 62.0 dB, slow, seed 1), in half the time.
  localparam int  STEPS = 32;                  // integration steps per clock
  localparam real PI = 3.14159265358979323846;
  localparam real FULL_SCALE_V = 0.5;          // differential IF amplitude of 0 dBFS
  localparam real QUARTER_GAIN = 0.45015815807855303;  // sqrt(2)/pi, quarter-duty commutation

  // PARAMETERS
  // Index 0 is the I path and 1 the Q path. The defaults are an ideal pair.
  real clock_hz = 21.07e6;
  real lo_error_deg = 0.0;      // Q's LO moved later, in degrees of the LO period
  int  seed = 1;
  int  chosen_code = 16;        // code at which the front end measured gain and phase
  int  lo_order = 1;            // -1 runs the four LO phases in reverse order

  real gain [2] = '{1.0, 1.0};            // conversion gain with the LO running, over ideal
  real phase_deg [2] = '{0.0, 0.0};       // IF phase advance of the input current
  real step_v [2] = '{0.045, 0.045};      // v1 step per clock of full-scale DAC1 current
  real leak1_s [2] = '{1.0, 1.0};         // first integrator's leak, OTA gain x R x C1
  real gm_c2 [2] = '{1.0e8, 1.0e8};       // Gm / C2, 1/s
  real i2_c2 [2] = '{1.3e7, 1.3e7};       // DAC2 current / C2, V/s
  real leak2_s [2] = '{1.0, 1.0};         // gm-C leak, DC gain / (Gm / C2)
  real offset [2] = '{0.0, 0.0};          // input offset current over the DAC current
  real comp_offset_v [2] = '{0.0, 0.0};
  real decision_s [2] = '{0.5e-9, 0.5e-9};  // comparator delay at 10 mV
  real tau_s [2] = '{30e-12, 30e-12};       // regeneration time constant
  real dac1_delay_s [2] = '{0.0, 0.0};      // latch output to DAC1 current at the virtual ground
  real dac2_delay_s [2] = '{0.0, 0.0};      // latch output to DAC2 current
  real isi [2] = '{0.0, 0.0};             // charge of a DAC transition, half of it per clock of toggling
  real coupling [2] = '{0.0, 0.0};        // in-band charge of a DAC toggled at fs/2
  real noise [2] = '{0.0, 0.0};           // input current noise density over the DAC current squared, 1/Hz
  real cubic [2] = '{0.0, 0.0};           // input current's cubic term, 1/V^2
  real static_gain [2][32];               // static-LO input current over DAC current, per volt and code

  // STIMULUS
  real dc_v = 0.0;
  real tone_v = 0.0;
  real tone_hz [2] = '{10.7e6, 10.7e6};
  real tone_phase_deg = 0.0;
  int  tones = 0;

  // LOOP STATE
  real period, half, lo_shift, step;
  real v1 [2], v2 [2];
  real dac [2];                 // DAC level, +1 or -1, that the current clock switches to
  real dac_old [2];
  real edge1 [2], edge2 [2];    // DAC1 and DAC2 switching times after the clock edge
  longint unsigned clocks;
  real v1_peak [2], v2_peak [2];  // largest differential swings since reset
  longint unsigned random_state [2];

  // PARAMETER FILE
  // One "name value" pair a line. Path parameters end in _i or _q, and the static-LO
  // table is static_i_N and static_q_N for the codes N.
  function automatic void set_parameter(input string name, input real value);
    int path, code, length;
    string base;
    length = name.len();
    path = -1;
    base = name;
    if (length > 2 && name.substr(length - 2, length - 1) == "_i") path = 0;
    if (length > 2 && name.substr(length - 2, length - 1) == "_q") path = 1;
    if (path >= 0) base = name.substr(0, length - 3);
    if (length > 9 && name.substr(0, 6) == "static_") begin
      path = (name.substr(7, 7) == "q") ? 1 : 0;
      code = name.substr(9, length - 1).atoi();
      if (code < 0 || code > 31) $fatal(1, "dawif_model: %s is not a code", name);
      static_gain[path][code] = value;
      return;
    end
    if (path < 0) begin
      case (name)
        "clock_hz":     clock_hz = value;
        "lo_error_deg": lo_error_deg = value;
        "seed":         seed = int'(value);
        "chosen_code":  chosen_code = int'(value);
        "lo_order":     lo_order = (value < 0.0) ? -1 : 1;
        default:        $fatal(1, "dawif_model: unknown parameter %s", name);
      endcase
      return;
    end
    case (base)
      "gain":          gain[path] = value;
      "phase_deg":     phase_deg[path] = value;
      "step_v":        step_v[path] = value;
      "leak1_s":       leak1_s[path] = value;
      "gm_c2":         gm_c2[path] = value;
      "i2_c2":         i2_c2[path] = value;
      "leak2_s":       leak2_s[path] = value;
      "offset":        offset[path] = value;
      "comp_offset_v": comp_offset_v[path] = value;
      "decision_s":    decision_s[path] = value;
      "tau_s":         tau_s[path] = value;
      "dac1_delay_s":  dac1_delay_s[path] = value;
      "dac2_delay_s":  dac2_delay_s[path] = value;
      "isi":           isi[path] = value;
      "coupling":      coupling[path] = value;
      "noise":         noise[path] = value;
      "cubic":         cubic[path] = value;
      default:         $fatal(1, "dawif_model: unknown parameter %s", name);
    endcase
  endfunction

  initial begin
    string file, name;
    int handle, count;
    real value, level_dbfs;
    for (int code = 0; code < 32; code++) begin
      static_gain[0][code] = 1.0 / (FULL_SCALE_V * QUARTER_GAIN);
      static_gain[1][code] = (1.0 + 0.001 * (code - 16)) / (FULL_SCALE_V * QUARTER_GAIN);
    end
    if ($value$plusargs("params=%s", file)) begin
      handle = $fopen(file, "r");
      if (handle == 0) $fatal(1, "dawif_model: cannot read %s", file);
      while (!$feof(handle)) begin
        count = $fscanf(handle, "%s %f\n", name, value);
        if (count == 2) set_parameter(name, value);
        else if (count > 0) $fatal(1, "dawif_model: unparsed line at %s in %s", name, file);
      end
      $fclose(handle);
    end
    if ($value$plusargs("lo_error_deg=%f", value)) lo_error_deg = value;
    if ($value$plusargs("dc=%f", value)) dc_v = value;
    if ($value$plusargs("tone_hz=%f", value)) begin
      tones = 1;
      tone_hz[0] = value;
      tone_hz[1] = value;
    end
    if ($value$plusargs("tone2_hz=%f", value)) begin
      tones = 2;
      tone_hz[1] = value;
    end
    if ($value$plusargs("tone_phase_deg=%f", value)) tone_phase_deg = value;
    level_dbfs = -6.0;
    if ($value$plusargs("level_dbfs=%f", value)) level_dbfs = value;
    tone_v = (tones > 0) ? FULL_SCALE_V * 10.0 ** (level_dbfs / 20.0) : 0.0;

    period = 1.0 / clock_hz;
    half = period / 2.0;
    step = period / STEPS;
    lo_shift = lo_error_deg / 360.0 * 2.0 * period;
  end

  // GAUSSIAN NOISE
  // xorshift64* with the Box-Muller transform, seeded per path, so a run repeats exactly.
  function automatic real uniform(input int path);
    longint unsigned x;
    x = random_state[path];
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    random_state[path] = x;
    x = x * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input int path);
    real first, second;
    first = uniform(path);
    second = uniform(path);
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  // INPUT
  // Integral of the IF voltage, or of its cubic term, over [start, stop], with the path's
  // phase advance. Tones are integrated exactly. The cubic term uses Simpson's rule on
  // pieces much shorter than a tone period.
  function automatic real if_voltage(input real time_s, input real advance);
    real v;
    v = dc_v;
    for (int tone = 0; tone < tones; tone++)
      v += tone_v * $cos(2.0 * PI * tone_hz[tone] * (time_s + advance) + tone_phase_deg * PI / 180.0);
    return v;
  endfunction

  function automatic real if_integral(input real start, input real stop, input real advance,
                                      input real cube);
    real total, omega, phase0, middle, a, b, c;
    total = dc_v * (stop - start);
    for (int tone = 0; tone < tones; tone++) begin
      omega = 2.0 * PI * tone_hz[tone];
      phase0 = tone_phase_deg * PI / 180.0 + omega * advance;
      total += tone_v / omega * ($sin(omega * stop + phase0) - $sin(omega * start + phase0));
    end
    if (cube != 0.0) begin
      middle = (start + stop) / 2.0;
      a = if_voltage(start, advance);
      b = if_voltage(middle, advance);
      c = if_voltage(stop, advance);
      total += cube * (stop - start) / 6.0 * (a * a * a + 4.0 * b * b * b + c * c * c);
    end
    return total;
  endfunction

  // COMMUTATION
  // LO window m lasts half a clock: lo1, lo2, lo3, lo4 for m mod 4 = 0 to 3. I is straight in
  // lo2 and crossed in lo4, Q straight in lo1 and crossed in lo3. Q's windows move by the LO
  // error. Pieces are cut at the exact window edges, never rounded to a step.
  function automatic real window_sign(input int path, input longint window);
    int phase;
    phase = int'(((window % 4) + 4) % 4);
    if (lo_order < 0) phase = 3 - phase;
    if (path == 0) return (phase == 1) ? 1.0 : (phase == 3) ? -1.0 : 0.0;
    return (phase == 0) ? 1.0 : (phase == 2) ? -1.0 : 0.0;
  endfunction

  function automatic real input_charge(input int path, input real start, input real stop);
    real shift, advance, scale, cube, piece_start, piece_stop, total;
    longint window;
    cube = cubic[path];
    if (lo_mode == LO_STRAIGHT || lo_mode == LO_CROSSED) begin
      scale = static_gain[path][trim];
      if (lo_mode == LO_CROSSED) scale = -scale;
      return scale * if_integral(start, stop, 0.0, cube);
    end
    scale = gain[path] / (FULL_SCALE_V * QUARTER_GAIN);
    if (path == 1) scale *= static_gain[1][trim] / static_gain[1][chosen_code];
    advance = phase_deg[path] / 360.0 * 2.0 * period;
    shift = (path == 1) ? lo_shift : 0.0;
    total = 0.0;
    piece_start = start;
    while (piece_start < stop) begin
      window = longint'($floor((piece_start - shift) / half + 1e-9));
      piece_stop = shift + real'(window + 1) * half;
      if (piece_stop > stop) piece_stop = stop;
      if (window_sign(path, window) != 0.0)
        total += window_sign(path, window) * if_integral(piece_start, piece_stop, advance, cube);
      piece_start = piece_stop;
    end
    return scale * total;
  endfunction

  // DAC level integrated over [start, stop], switching from the old to the new level at switch_time.
  function automatic real dac_integral(input int path, input real start, input real stop,
                                       input real switch_time);
    if (switch_time <= start) return dac[path] * (stop - start);
    if (switch_time >= stop) return dac_old[path] * (stop - start);
    return dac_old[path] * (switch_time - start) + dac[path] * (stop - switch_time);
  endfunction

  // COMPARATOR
  // Decision delay t0 + tau ln(V0/|v2|), written about 10 mV, and held within half a clock.
  function automatic real decision_delay(input int path, input real v);
    real latency, size;
    size = (v < 0.0) ? -v : v;
    if (size < 1e-12) size = 1e-12;
    latency = decision_s[path] + tau_s[path] * $ln(0.01 / size);
    if (latency < 0.0) latency = 0.0;
    if (latency > half) latency = half;
    return latency;
  endfunction

  // ONE CLOCK
  always @(posedge clk) begin
    real start, stop, now, charge, dac1, dac2, v1_old, latency, transition;
    if (!rst_n) begin
      for (int path = 0; path < 2; path++) begin
        v1[path] = 0.0;
        v2[path] = 0.0;
        dac[path] = -1.0;
        dac_old[path] = -1.0;
        v1_peak[path] = 0.0;
        v2_peak[path] = 0.0;
        random_state[path] = 64'h9E3779B97F4A7C15 ^ (longint'(seed) << (8 * path + 1)) ^ longint'(path) + 64'd1;
      end
      clocks = 0;
      bit_i <= 1'b0;
      bit_q <= 1'b0;
    end else begin
      now = real'(clocks) * period;
      for (int path = 0; path < 2; path++) begin

        // Decision at the edge
        dac_old[path] = dac[path];
        dac[path] = (v2[path] + comp_offset_v[path] > 0.0) ? 1.0 : -1.0;
        latency = decision_delay(path, v2[path] + comp_offset_v[path]);
        edge1[path] = now + latency + dac1_delay_s[path];
        edge2[path] = now + latency + dac2_delay_s[path];

        // DAC transition charges: inter-symbol interference, and the coupling into the
        // switch nodes, whose sign alternates with the clock as the LO windows do.
        transition = (dac[path] - dac_old[path]) / 2.0;
        v1[path] -= step_v[path] * (2.0 * isi[path] * transition * transition
                    + coupling[path] * transition * ((clocks % 2 == 0) ? 1.0 : -1.0));

        for (int sub = 0; sub < STEPS; sub++) begin
          start = now + sub * step;
          stop = start + step;

          // First integrator: input, DAC1, offset and noise currents into C1
          charge = input_charge(path, start, stop);
          dac1 = dac_integral(path, start, stop, edge1[path]);
          charge += -dac1 - offset[path] * step;
          if (noise[path] > 0.0) charge += $sqrt(noise[path] * step / 2.0) * gaussian(path);
          v1_old = v1[path];
          v1[path] += step_v[path] / period * charge - v1_old * step / leak1_s[path];

          // Second integrator: Gm v1 less DAC2 into C2
          dac2 = dac_integral(path, start, stop, edge2[path]);
          v2[path] += gm_c2[path] * (v1_old + v1[path]) / 2.0 * step - i2_c2[path] * dac2
                      - v2[path] * step / leak2_s[path];
          if (v1[path] > v1_peak[path]) v1_peak[path] = v1[path];
          if (-v1[path] > v1_peak[path]) v1_peak[path] = -v1[path];
          if (v2[path] > v2_peak[path]) v2_peak[path] = v2[path];
          if (-v2[path] > v2_peak[path]) v2_peak[path] = -v2[path];
        end
      end
      bit_i <= (dac[0] > 0.0);
      bit_q <= (dac[1] > 0.0);
      clocks += 1;
    end
  end

  // SWINGS
  final $display("v1_peak_i = %g\nv1_peak_q = %g\nv2_peak_i = %g\nv2_peak_q = %g",
                 v1_peak[0], v1_peak[1], v2_peak[0], v2_peak[1]);

endmodule
