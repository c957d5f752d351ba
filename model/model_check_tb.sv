// Self-checking testbench that holds the stage and the chain to tables with known answers.
module model_check_tb;
  timeunit 1ps;
  timeprecision 1fs;

  import hawtern_pkg::*;

  localparam real EXACT_DB = 1e-9;
  localparam real EXACT_DEG = 1e-9;
  localparam real OP1DB_TOLERANCE_DB = 0.05;
  localparam real SWEEP_STEP_DB = 0.1;

  // LINEAR TABLE
  localparam real LINEAR_GAIN_DB = 12.3456;
  localparam real LINEAR_PHASE_DEG = -104.20;
  localparam real LINEAR_LAST_V = 100.0;

  // KNEE TABLE, OUTPUT STAGE OF THE CHAIN
  // Compression falls linearly from 0 dB at 1 V to -2 dB at 2 V, so the gain is 1 dB down at
  // exactly 1.5 V into the stage and OP1dB is (1.5 * 10^((6 - 1) / 20))^2 / 200 ohm.
  localparam real KNEE_GAIN_DB = 6.0;
  localparam real KNEE_INPUT_V = 1.5;
  localparam real KNEE_LAST_V = 4.0;

  // AM-PM TABLE
  localparam real AMPM_GAIN_DB = 3.0;
  localparam real AMPM_PHASE_DEG = 20.0;

  real linear_i = 0.0, linear_q = 0.0, linear_out_i, linear_out_q;
  real ampm_i = 0.0, ampm_q = 0.0, ampm_out_i, ampm_out_q;
  real chain_i = 0.0, chain_q = 0.0, chain_out_i, chain_out_q;
  logic linear_range, ampm_range, chain_range;
  int checks = 0;
  int failures = 0;

  stage #(.NAME("linear")) linear (
    .in_i(linear_i), .in_q(linear_q),
    .out_i(linear_out_i), .out_q(linear_out_q),
    .out_of_range(linear_range)
  );

  stage #(.NAME("ampm")) ampm (
    .in_i(ampm_i), .in_q(ampm_q),
    .out_i(ampm_out_i), .out_q(ampm_out_q),
    .out_of_range(ampm_range)
  );

  // driver and interstage take the linear table, output the knee table
  hawtern_model chain (
    .in_i(chain_i), .in_q(chain_q),
    .out_i(chain_out_i), .out_q(chain_out_q),
    .out_of_range(chain_range)
  );

  // CHECKS
  task automatic check(input string what, input real got, input real expected, input real tolerance);
    checks++;
    if (!(got - expected <= tolerance && expected - got <= tolerance)) begin
      failures++;
      $display("FAIL %s: got %.12g, expected %.12g within %g", what, got, expected, tolerance);
    end
  endtask

  task automatic check_bit(input string what, input logic got, input logic expected);
    checks++;
    if (got !== expected) begin
      failures++;
      $display("FAIL %s: got %b, expected %b", what, got, expected);
    end
  endtask

  function automatic real wrapped(input real degrees);
    return degrees - 360.0 * $floor(degrees / 360.0 + 0.5);
  endfunction

  function automatic real gain_of(input real in_i, input real in_q, input real out_i, input real out_q);
    return 10.0 * $log10((out_i ** 2 + out_q ** 2) / (in_i ** 2 + in_q ** 2));
  endfunction

  task automatic drive_linear(input real magnitude, input real angle_deg);
    linear_i = magnitude * $cos(angle_deg * PI / 180.0);
    linear_q = magnitude * $sin(angle_deg * PI / 180.0);
    #1;
  endtask

  task automatic drive_ampm(input real magnitude, input real angle_deg);
    ampm_i = magnitude * $cos(angle_deg * PI / 180.0);
    ampm_q = magnitude * $sin(angle_deg * PI / 180.0);
    #1;
  endtask

  task automatic drive_chain(input real pin_dbm);
    chain_i = emf_for_dbm(pin_dbm);
    chain_q = 0.0;
    #1;
  endtask

  // AMPLITUDES AND ANGLES TO VISIT
  real linear_levels[5] = '{1e-4, 0.05, 0.1, 3.7, 99.0};
  real angles[3] = '{0.0, 37.0, -150.0};

  initial begin
    real gain_first, gain_before, pout_before, pin_dbm, pout_dbm, gain, fraction, op1db, expected_op1db;
    string name;
    #1;

    // LINEAR GAIN AND PHASE
    foreach (linear_levels[n]) begin
      foreach (angles[a]) begin
        drive_linear(linear_levels[n], angles[a]);
        $sformat(name, "linear at %g V, %g deg", linear_levels[n], angles[a]);
        check({name, " gain_db"}, gain_of(linear_i, linear_q, linear_out_i, linear_out_q), LINEAR_GAIN_DB, EXACT_DB);
        check({name, " phase_deg"}, wrapped(phase_of(linear_out_i, linear_out_q) - angles[a] - LINEAR_PHASE_DEG), 0.0, EXACT_DEG);
        check_bit({name, " out_of_range"}, linear_range, 1'b0);
      end
    end
    drive_linear(LINEAR_LAST_V, 0.0);
    check_bit("linear at its last row, out_of_range", linear_range, 1'b0);
    drive_linear(LINEAR_LAST_V * 1.000001, 0.0);
    check_bit("linear above its last row, out_of_range", linear_range, 1'b1);

    // CHAIN SMALL-SIGNAL GAIN
    // Source EMF into 100 ohm and load voltage across 100 ohm, so power gain = voltage gain + 10 log10(800 / 200).
    drive_chain(-40.0);
    check("chain power gain at -40 dBm", load_dbm(chain_out_i, chain_out_q) + 40.0,
          2.0 * LINEAR_GAIN_DB + KNEE_GAIN_DB + 10.0 * $log10(4.0), EXACT_DB);
    check("chain phase at -40 dBm", wrapped(phase_of(chain_out_i, chain_out_q) - 2.0 * LINEAR_PHASE_DEG), 0.0, EXACT_DEG);

    // CHAIN OP1DB FROM A SWEEP
    pin_dbm = -40.0;
    drive_chain(pin_dbm);
    gain_first = load_dbm(chain_out_i, chain_out_q) - pin_dbm;
    gain = gain_first;
    op1db = 0.0;
    while (gain > gain_first - 1.0 && !chain_range) begin
      gain_before = gain;
      pout_before = load_dbm(chain_out_i, chain_out_q);
      pin_dbm += SWEEP_STEP_DB;
      drive_chain(pin_dbm);
      pout_dbm = load_dbm(chain_out_i, chain_out_q);
      gain = pout_dbm - pin_dbm;
    end
    check_bit("chain within its tables up to OP1dB", chain_range, 1'b0);
    fraction = (gain_first - 1.0 - gain_before) / (gain - gain_before);
    op1db = pout_before + fraction * (pout_dbm - pout_before);
    expected_op1db = 10.0 * $log10((KNEE_INPUT_V * 10.0 ** ((KNEE_GAIN_DB - 1.0) / 20.0)) ** 2 / 200.0 / 1e-3);
    check("chain op1db_dbm", op1db, expected_op1db, OP1DB_TOLERANCE_DB);
    $display("model_check_tb: OP1dB %.4f dBm from the sweep, %.4f dBm from the table", op1db, expected_op1db);

    // Out of range exactly when the output stage sees more than its last row
    pin_dbm = 20.0 * $log10(KNEE_LAST_V / emf_for_dbm(0.0) / 10.0 ** (2.0 * LINEAR_GAIN_DB / 20.0));
    drive_chain(pin_dbm - 1e-6);
    check_bit("chain just below the knee table's last row, out_of_range", chain_range, 1'b0);
    drive_chain(pin_dbm + 1e-6);
    check_bit("chain just above the knee table's last row, out_of_range", chain_range, 1'b1);

    // AM-AM AND AM-PM BETWEEN AND ON ROWS
    // rows (0.1 V, 0 dB, 0 deg), (1 V, -0.5 dB, 10 deg), (2 V, -1.5 dB, 40 deg)
    drive_ampm(0.05, 30.0);
    check("ampm below its first row gain_db", gain_of(ampm_i, ampm_q, ampm_out_i, ampm_out_q), AMPM_GAIN_DB, EXACT_DB);
    check("ampm below its first row phase_deg", wrapped(phase_of(ampm_out_i, ampm_out_q)), 30.0 + AMPM_PHASE_DEG, EXACT_DEG);
    drive_ampm(1.0, 30.0);
    check("ampm on its second row gain_db", gain_of(ampm_i, ampm_q, ampm_out_i, ampm_out_q), AMPM_GAIN_DB - 0.5, EXACT_DB);
    check("ampm on its second row phase_deg", wrapped(phase_of(ampm_out_i, ampm_out_q)), 30.0 + AMPM_PHASE_DEG + 10.0, EXACT_DEG);
    drive_ampm(1.25, 30.0);
    check("ampm at 1.25 V gain_db", gain_of(ampm_i, ampm_q, ampm_out_i, ampm_out_q), AMPM_GAIN_DB - 0.75, EXACT_DB);
    check("ampm at 1.25 V phase_deg", wrapped(phase_of(ampm_out_i, ampm_out_q)), 30.0 + AMPM_PHASE_DEG + 17.5, EXACT_DEG);
    drive_ampm(1.25, -170.0);
    check("ampm at 1.25 V, -170 deg, phase_deg", wrapped(phase_of(ampm_out_i, ampm_out_q)), wrapped(-170.0 + AMPM_PHASE_DEG + 17.5), EXACT_DEG);
    drive_ampm(2.0, 30.0);
    check("ampm on its last row phase_deg", wrapped(phase_of(ampm_out_i, ampm_out_q)), 30.0 + AMPM_PHASE_DEG + 40.0, EXACT_DEG);
    check_bit("ampm on its last row, out_of_range", ampm_range, 1'b0);
    drive_ampm(2.000001, 30.0);
    check_bit("ampm above its last row, out_of_range", ampm_range, 1'b1);

    if (failures) $fatal(1, "model_check_tb: %0d of %0d checks failed", failures, checks);
    $display("model_check_tb: all %0d checks passed", checks);
    $finish;
  end

endmodule
