// Hawtern as three table stages in cascade, from source EMF envelope to load voltage envelope.
module hawtern_model (
  input  real  in_i,  // differential source EMF, peak volts, 100 ohm source
  input  real  in_q,
  output real  out_i,  // differential load voltage, peak volts, 100 ohm load
  output real  out_q,
  output logic out_of_range
);

  real driver_i, driver_q;
  real interstage_i, interstage_q;
  logic driver_range, interstage_range, output_range;

  stage #(.NAME("driver")) driver (
    .in_i(in_i), .in_q(in_q),
    .out_i(driver_i), .out_q(driver_q),
    .out_of_range(driver_range)
  );

  stage #(.NAME("interstage")) interstage (
    .in_i(driver_i), .in_q(driver_q),
    .out_i(interstage_i), .out_q(interstage_q),
    .out_of_range(interstage_range)
  );

  stage #(.NAME("output")) output_stage (
    .in_i(interstage_i), .in_q(interstage_q),
    .out_i(out_i), .out_q(out_q),
    .out_of_range(output_range)
  );

  assign out_of_range = driver_range | interstage_range | output_range;

endmodule
