// Run testbench that drives the Hawtern model with a power sweep, two tones or a BPSK envelope.
module hawtern_tb;
  timeunit 1ps;
  timeprecision 1fs;

  import hawtern_pkg::*;

  localparam int SPACING_PERIODS = 4;  // even, so both tones finish whole cycles too
  localparam int SAMPLES_PER_SPACING = 128;
  localparam int SAMPLES_PER_BIT = 16;
  localparam real ROLLOFF = 0.25;
  localparam int SPAN_BITS = 16;  // pulse kept to +-16 bits, which leaves the adjacent channels near -77 dBc
  localparam int PRBS_BITS = 127;
  localparam int PRBS_PERIODS = 4;
  localparam logic [6:0] PRBS_SEED = 7'h7f;

  real in_i = 0.0, in_q = 0.0;
  real out_i, out_q;
  logic out_of_range;
  int file;
  real symbol[PRBS_BITS + 2 * SPAN_BITS + 1];  // +1 or -1 a bit
  real shaped[PRBS_BITS * SAMPLES_PER_BIT];
  real pulse[SAMPLES_PER_BIT][2 * SPAN_BITS + 1];

  hawtern_model dut (
    .in_i(in_i), .in_q(in_q),
    .out_i(out_i), .out_q(out_q),
    .out_of_range(out_of_range)
  );

  // PLUSARGS
  function automatic real real_plusarg(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "hawtern_tb: no +%s=VALUE", name);
    if (!is_number(text)) $fatal(1, "hawtern_tb: +%s=%s is not a number", name, text);
    return number(text);
  endfunction

  task automatic open_output();
    string path;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "hawtern_tb: no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "hawtern_tb: cannot write %s", path);
  endtask

  task automatic apply(input real envelope_i, input real envelope_q, input real step_ps);
    in_i = envelope_i;
    in_q = envelope_q;
    #(step_ps);
  endtask

  // CW SWEEP
  task automatic run_sweep();
    real start_dbm = real_plusarg("start_dbm");
    real stop_dbm = real_plusarg("stop_dbm");
    real step_db = real_plusarg("step_db");
    real pin_dbm;

    if (step_db <= 0.0 || stop_dbm < start_dbm) $fatal(1, "hawtern_tb: need step_db > 0 and stop_dbm >= start_dbm");
    open_output();
    $fdisplay(file, "# pin_dbm pout_dbm phase_deg");
    for (int k = 0; start_dbm + k * step_db <= stop_dbm + 1e-6 * step_db; k++) begin
      pin_dbm = start_dbm + k * step_db;
      apply(emf_for_dbm(pin_dbm), 0.0, 1.0);
      if (out_of_range) begin
        $fdisplay(file, "# out of range at %.9g dBm", pin_dbm);
        break;
      end
      $fdisplay(file, "%.9g %.9g %.9g", pin_dbm, load_dbm(out_i, out_q), phase_of(out_i, out_q));
    end
  endtask

  // TWO TONES
  task automatic run_twotone();
    real tone_dbm = real_plusarg("tone_dbm");
    real spacing_hz = real_plusarg("spacing_hz");
    real sample_rate_hz = SAMPLES_PER_SPACING * spacing_hz;
    real amplitude, time_s;

    if (spacing_hz <= 0.0) $fatal(1, "hawtern_tb: need spacing_hz > 0");
    amplitude = emf_for_dbm(tone_dbm);
    open_output();
    $fdisplay(file, "# two tones at +-spacing/2, each of the available input power tone_dbm");
    $fdisplay(file, "# tone_dbm %.9g", tone_dbm);
    $fdisplay(file, "# spacing_hz %.9g", spacing_hz);
    $fdisplay(file, "# sample_rate_hz %.9g", sample_rate_hz);
    $fdisplay(file, "# time_s in_i in_q out_i out_q");
    for (int n = 0; n < SPACING_PERIODS * SAMPLES_PER_SPACING; n++) begin
      time_s = n / sample_rate_hz;
      apply(2.0 * amplitude * $cos(PI * spacing_hz * time_s), 0.0, 1e12 / sample_rate_hz);
      if (out_of_range) $fatal(1, "hawtern_tb: two tones of %g dBm leave the table range", tone_dbm);
      $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e", time_s, in_i, in_q, out_i, out_q);
    end
  endtask

  // BPSK
  function automatic real raised_cosine(input real bits);
    real denominator = 1.0 - (2.0 * ROLLOFF * bits) ** 2;
    real limit = 1.0 / (2.0 * ROLLOFF);
    if (denominator < 1e-9 && denominator > -1e-9) return PI / 4.0 * $sin(PI * limit) / (PI * limit);
    if (bits == 0.0) return 1.0;
    return $sin(PI * bits) / (PI * bits) * $cos(PI * ROLLOFF * bits) / denominator;
  endfunction

  task automatic run_bpsk();
    real average_dbm = real_plusarg("average_dbm");
    real bit_rate = real_plusarg("bit_rate");
    real sample_rate_hz = SAMPLES_PER_BIT * bit_rate;
    int period = PRBS_BITS * SAMPLES_PER_BIT;
    logic [6:0] prbs = PRBS_SEED;
    real sum, mean_square, scale;
    int first_bit;

    if (bit_rate <= 0.0) $fatal(1, "hawtern_tb: need bit_rate > 0");

    // Bit 0 is sent as +1 and bit 1 as -1.
    for (int j = 0; j < PRBS_BITS + 2 * SPAN_BITS + 1; j++) begin
      prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
      symbol[j] = prbs[0] ? -1.0 : 1.0;
    end

    // Pulse samples for each phase within a bit and each neighbouring bit
    for (int m = 0; m < SAMPLES_PER_BIT; m++)
      for (int k = -SPAN_BITS; k <= SPAN_BITS; k++)
        pulse[m][k + SPAN_BITS] = raised_cosine(real'(m) / SAMPLES_PER_BIT + k);

    // The first SPAN_BITS bits fill the filter. After them the envelope repeats every PRBS period,
    // so one period is shaped and the record plays it PRBS_PERIODS times.
    mean_square = 0.0;
    for (int n = 0; n < period; n++) begin
      first_bit = SPAN_BITS + n / SAMPLES_PER_BIT;
      sum = 0.0;
      for (int k = -SPAN_BITS; k <= SPAN_BITS; k++)
        sum += symbol[first_bit - k] * pulse[n % SAMPLES_PER_BIT][k + SPAN_BITS];
      shaped[n] = sum;
      mean_square += sum * sum / period;
    end
    scale = emf_for_dbm(average_dbm) / $sqrt(mean_square);

    open_output();
    $fdisplay(file, "# bpsk from prbs7 (x^7 + x^6 + 1, seed 7'h%h), raised cosine roll-off %.2f, %0d samples a bit", PRBS_SEED, ROLLOFF, SAMPLES_PER_BIT);
    $fdisplay(file, "# average_dbm %.9g", average_dbm);
    $fdisplay(file, "# bit_rate_hz %.9g", bit_rate);
    $fdisplay(file, "# period_bits %0d", PRBS_BITS);
    $fdisplay(file, "# sample_rate_hz %.9g", sample_rate_hz);
    $fdisplay(file, "# time_s in_i in_q out_i out_q");
    for (int n = 0; n < PRBS_PERIODS * period; n++) begin
      apply(scale * shaped[n % period], 0.0, 1e12 / sample_rate_hz);
      if (out_of_range) $fatal(1, "hawtern_tb: BPSK at %g dBm leaves the table range at sample %0d", average_dbm, n);
      $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e", n / sample_rate_hz, in_i, in_q, out_i, out_q);
    end
  endtask

  initial begin
    string stimulus;
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "hawtern_tb: no +stimulus=sweep|twotone|bpsk");
    if (stimulus == "sweep") run_sweep();
    else if (stimulus == "twotone") run_twotone();
    else if (stimulus == "bpsk") run_bpsk();
    else $fatal(1, "hawtern_tb: unknown +stimulus=%s", stimulus);
    $fclose(file);
    $finish;
  end

endmodule
