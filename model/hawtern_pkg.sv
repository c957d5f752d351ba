// Shared constants, power conversions and text parsing for the Hawtern envelope model.
package hawtern_pkg;

  localparam real PI = 3.14159265358979323846;
  localparam real SOURCE_OHMS = 100.0;  // differential source
  localparam real LOAD_OHMS = 100.0;  // differential load

  typedef string words_t[$];

  // POWER
  function automatic real emf_for_dbm(input real dbm);
    return $sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real load_dbm(input real envelope_i, input real envelope_q);
    return 10.0 * $log10((envelope_i ** 2 + envelope_q ** 2) / (2.0 * LOAD_OHMS) / 1e-3);
  endfunction

  function automatic real phase_of(input real envelope_i, input real envelope_q);
    return $atan2(envelope_q, envelope_i) * 180.0 / PI;
  endfunction

  // TEXT
  function automatic words_t split(input string line);
    words_t words;
    int start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == " " || line[i] == "\t" || line[i] == "\r" || line[i] == "\n") begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
    return words;
  endfunction

  // $sscanf takes "1.0abc" as 1.0 and "1e400" as inf, so the rest of the word and the range are checked too.
  function automatic bit is_number(input string text);
    real value;
    string rest;
    return $sscanf(text, "%f%s", value, rest) == 1 && value == value && value < 1e30 && value > -1e30;
  endfunction

  function automatic real number(input string text);
    real value;
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

endpackage
