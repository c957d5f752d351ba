// One amplifier stage as a small-signal gain with memoryless AM-AM and AM-PM tables.
module stage
  import hawtern_pkg::*;
#(
  parameter string NAME = "stage"  // plusarg that names the table file
) (
  input  real  in_i,
  input  real  in_q,
  output real  out_i,
  output real  out_q,
  output logic out_of_range
);

  string path;
  real gain_db;
  real phase_deg;
  real amplitude[$];  // peak volts at the stage input
  real compression_db[$];
  real phase_change_deg[$];
  words_t words;  // kept outside the task, because Icarus 13 crashes on a queue local to an automatic task
  bit loaded = 0;

  // TABLE FILE
  task automatic read_table();
    int file;
    int line_number = 0;
    string line;
    string first;
    bit have_gain = 0;
    bit have_phase = 0;

    if (!$value$plusargs({NAME, "=%s"}, path)) $fatal(1, "stage %s: no +%s=PATH for its table", NAME, NAME);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the %s table", path, NAME);

    while ($fgets(line, file)) begin
      line_number++;
      words = split(line);
      if (words.size() == 0) continue;
      first = words[0];
      if (first[0] == "#") continue;

      if (first == "gain_db" || first == "phase_deg") begin
        if (words.size() != 2 || !is_number(words[1]))
          $fatal(1, "%s:%0d: %s needs one number", path, line_number, first);
        if (amplitude.size() > 0)
          $fatal(1, "%s:%0d: %s comes after the table rows", path, line_number, first);
        if (first == "gain_db") begin
          if (have_gain) $fatal(1, "%s:%0d: gain_db given twice", path, line_number);
          gain_db = number(words[1]);
          have_gain = 1;
        end else begin
          if (have_phase) $fatal(1, "%s:%0d: phase_deg given twice", path, line_number);
          phase_deg = number(words[1]);
          have_phase = 1;
        end
        continue;
      end

      if (!is_number(first)) $fatal(1, "%s:%0d: unknown keyword or value '%s'", path, line_number, first);
      if (words.size() != 3) $fatal(1, "%s:%0d: a row needs 3 numbers, found %0d fields", path, line_number, words.size());
      for (int column = 1; column < 3; column++)
        if (!is_number(words[column])) $fatal(1, "%s:%0d: cannot read '%s'", path, line_number, words[column]);
      if (!have_gain || !have_phase)
        $fatal(1, "%s:%0d: gain_db and phase_deg must come before the rows", path, line_number);
      if (number(words[0]) <= 0.0)
        $fatal(1, "%s:%0d: input amplitude %s is not positive", path, line_number, words[0]);
      if (amplitude.size() > 0 && number(words[0]) <= amplitude[$])
        $fatal(1, "%s:%0d: input amplitude %s does not increase", path, line_number, words[0]);
      amplitude.push_back(number(words[0]));
      compression_db.push_back(number(words[1]));
      phase_change_deg.push_back(number(words[2]));
    end
    $fclose(file);

    if (!have_gain || !have_phase) $fatal(1, "%s: no gain_db or no phase_deg line", path);
    if (amplitude.size() < 2) $fatal(1, "%s: %0d table rows, need at least 2", path, amplitude.size());
  endtask

  initial begin
    read_table();
    loaded = 1;
  end

  // Row below the magnitude, so that rows k and k + 1 bracket it, held to the first and last pair.
  function automatic int segment(input real magnitude);
    int low = 0;
    int high = amplitude.size() - 1;
    int middle;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (amplitude[middle] <= magnitude) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  // ENVELOPE
  always @(in_i, in_q, loaded) begin
    real magnitude, fraction, change_db, change_deg, scale, angle;
    int k;
    if (loaded) begin
      magnitude = $sqrt(in_i ** 2 + in_q ** 2);
      k = segment(magnitude);
      fraction = (magnitude - amplitude[k]) / (amplitude[k + 1] - amplitude[k]);
      if (fraction < 0.0) fraction = 0.0;
      if (fraction > 1.0) fraction = 1.0;
      change_db = compression_db[k] + fraction * (compression_db[k + 1] - compression_db[k]);
      change_deg = phase_change_deg[k] + fraction * (phase_change_deg[k + 1] - phase_change_deg[k]);

      scale = 10.0 ** ((gain_db + change_db) / 20.0);
      angle = (phase_deg + change_deg) * PI / 180.0;
      out_i = scale * (in_i * $cos(angle) - in_q * $sin(angle));
      out_q = scale * (in_i * $sin(angle) + in_q * $cos(angle));
      out_of_range = magnitude > amplitude[$];
    end
  end

endmodule
