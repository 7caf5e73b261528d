`timescale 1ns / 1ps

module adc_model (
    input  real  vin,
    input  real  vref,
    input  logic clk,
    input  logic reset,
    output logic decision
);

  localparam int MAX_POINTS = 16;

  // parameters, ideal unless +model_params names a file
  real gain = 1.0;
  real feedthrough = 0.0;
  real leakage = 0.0;
  real release_charge = 0.0;
  real decision_ns = 40.0;
  int  points = 0;
  real table_input [MAX_POINTS];
  real table_error [2][MAX_POINTS];

  // integrator state in C1*Vr above the stored threshold
  real  state = 0.0;
  logic reset_retimed = 1'b1;
  logic held = 1'b0;

  initial decision = 1'b0;

  function automatic real error_at(input real ratio, input logic level);
    int  k;
    real weight;
    if (points == 0) return 0.0;
    if (ratio <= table_input[0]) return table_error[level][0];
    if (ratio >= table_input[points - 1]) return table_error[level][points - 1];
    for (k = 1; k < points - 1 && ratio > table_input[k]; k++) begin
    end
    weight = (ratio - table_input[k - 1]) / (table_input[k] - table_input[k - 1]);
    return table_error[level][k - 1] + weight * (table_error[level][k] - table_error[level][k - 1]);
  endfunction

  function automatic bit numeric(input string word);
    byte character;
    for (int k = 0; k < word.len(); k++) begin
      character = word[k];
      if (!((character >= "0" && character <= "9") || character == "+" || character == "-"
            || character == "." || character == "e" || character == "E")) return 1'b0;
    end
    return word.len() > 0;
  endfunction

  // parameter file
  initial begin : read_parameters
    string path, line, name, word;
    string words [$];
    int    file, index, first, number, row;
    byte   character;
    real   value;
    bit    seen_input [MAX_POINTS];
    bit    seen_error [2][MAX_POINTS];

    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "adc_model: cannot open %s", path);
      row = 0;
      while ($fgets(line, file) > 0) begin
        row++;

        // words up to a comment
        words.delete();
        first = -1;
        for (index = 0; index <= line.len(); index++) begin
          character = index < line.len() ? line[index] : 8'd10;
          if (character == "#" || character <= 8'd32) begin
            if (first >= 0) words.push_back(line.substr(first, index - 1));
            first = -1;
            if (character == "#") break;
          end else if (first < 0) begin
            first = index;
          end
        end
        if (words.size() == 0) continue;
        name = words[0];
        word = "";
        if (words.size() > 1) word = words[1];
        if (words.size() != 2 || !numeric(word) || $sscanf(word, "%f", value) != 1)
          $fatal(1, "adc_model: %s line %0d: expected a name and a number", path, row);
        if (name == "gain") gain = value;
        else if (name == "feedthrough") feedthrough = value;
        else if (name == "leakage") leakage = value;
        else if (name == "release_charge") release_charge = value;
        else if (name == "decision_ns") decision_ns = value;
        else if (name == "points") begin
          points = int'(value);
          if (points < 2 || points > MAX_POINTS || real'(points) != value)
            $fatal(1, "adc_model: %s line %0d: points must be 2 to %0d", path, row, MAX_POINTS);
        end
        else if ($sscanf(name, "input_%d", number) == 1 && number >= 0 && number < MAX_POINTS) begin
          table_input[number] = value;
          seen_input[number] = 1'b1;
        end
        else if ($sscanf(name, "error0_%d", number) == 1 && number >= 0 && number < MAX_POINTS) begin
          table_error[0][number] = value;
          seen_error[0][number] = 1'b1;
        end
        else if ($sscanf(name, "error1_%d", number) == 1 && number >= 0 && number < MAX_POINTS) begin
          table_error[1][number] = value;
          seen_error[1][number] = 1'b1;
        end
        else $fatal(1, "adc_model: %s line %0d: unknown parameter %s", path, row, name);
      end
      $fclose(file);

      // the table must be complete and rising
      for (index = points; index < MAX_POINTS; index++)
        if (seen_input[index] || seen_error[0][index] || seen_error[1][index])
          $fatal(1, "adc_model: %s: table point %0d lies beyond points", path, index);
      for (index = 0; index < points; index++) begin
        if (!seen_input[index] || !seen_error[0][index] || !seen_error[1][index])
          $fatal(1, "adc_model: %s: table point %0d is incomplete", path, index);
        if (index > 0 && table_input[index] <= table_input[index - 1])
          $fatal(1, "adc_model: %s: table inputs must rise", path);
      end
    end
  end

  // rising edge: freeze, strobe, reset retiming, decision latched in P1
  always @(posedge clk) begin
    logic result;
    result = state > 0.0;
    if (reset_retimed && !reset) state = release_charge;
    reset_retimed <= reset;
    held = result && !reset && !reset_retimed;
    decision <= #(decision_ns) held;
  end

  // falling edge: C1 leaves vin and moves onto C2 with the held decision
  always @(negedge clk) begin
    real ratio, packet;
    if (reset_retimed) begin
      state = 0.0;
    end else begin
      ratio = vref > 0.0 ? vin / vref : 0.0;
      packet = gain * (ratio - (held ? 1.0 : 0.0));
      state = state + packet + feedthrough + leakage + error_at(ratio, held);
    end
  end

endmodule
