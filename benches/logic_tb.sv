`timescale 1ns / 1ps

module logic_tb;

  localparam int RESET_CYCLES = 32;
  localparam real VREF = 1.0;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [1:0]  length = 2'b00;
  logic        reset;
  logic        decision;
  logic [11:0] code;
  logic        valid;
  real         vin = 0.0;
  real         vref = VREF;

  int failures = 0;
  int checks = 0;
  int falls = 0;
  int valids = 0;
  int started = 0;
  int interval = 0;
  int moved = 0;
  logic [11:0] held = '0;

  adc_ctrl controller (
    .clk(clk),
    .rst_n(rst_n),
    .length(length),
    .decision(decision),
    .reset(reset),
    .code(code),
    .valid(valid)
  );

  adc_model model (
    .vin(vin),
    .vref(vref),
    .clk(clk),
    .reset(reset),
    .decision(decision)
  );

  always #500 clk = ~clk;

  always @(negedge clk) falls++;

  // falling edges from rst_n or the last valid to each valid
  always @(posedge rst_n) started = falls;

  always @(posedge valid) begin
    valids++;
    interval = falls - started;
    started = falls;
  end

  // code may move only with valid or under rst_n
  always @(negedge clk) begin
    #10;
    if (!rst_n || valid) held = code;
    else if (code !== held) moved++;
  end

  function automatic int cycles(input logic [1:0] setting);
    case (setting)
      2'b00:   return 64;
      2'b01:   return 1024;
      default: return 4096;
    endcase
  endfunction

  function automatic int ideal(input int n, input real level);
    real scaled;
    scaled = (n - 1) * level / VREF;
    if (scaled <= 0.0) return 0;
    if (scaled >= n - 1) return n - 1;
    return int'($ceil(scaled));
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // wait for the valid of a conversion of n cycles, then check its timing and code
  task automatic finish(input string label, input int n, input int target, input int low, input int high,
                        input int budget);
    repeat (budget) begin
      @(negedge clk);
      #1;
      if (valids >= target) break;
    end
    check(valids == target, {label, ": one valid"});
    if (valids != target) return;

    check(interval == RESET_CYCLES + n, $sformatf("%s: valid after %0d cycles", label, interval));
    check(code >= low && code <= high,
          $sformatf("%s: code %0d, expected %0d to %0d", label, code, low, high));
    check(moved == 0, $sformatf("%s: code moved %0d times without valid", label, moved));
    moved = 0;
  endtask

  // call while the controller is in reset, at most one cycle after valid
  task automatic convert(input logic [1:0] setting, input real level, input int low, input int high);
    int n;
    int target;
    string label;

    n = cycles(setting);
    label = $sformatf("N = %0d, vin = %.6f Vr", n, level / VREF);
    length = setting;
    vin = level;
    target = valids + 1;

    finish(label, n, target, low, high, RESET_CYCLES + n + 8);
    if (valids != target) return;

    @(negedge clk);
    #1;
    check(!valid, {label, ": valid for one cycle"});
  endtask

  task automatic exact(input logic [1:0] setting, input real level);
    int expected;
    expected = ideal(cycles(setting), level);
    convert(setting, level, expected, expected);
  endtask

  // inputs a thousandth of a step either side of the transition to code k + 1
  task automatic transition(input logic [1:0] setting, input int k);
    int top;
    real step;
    top = cycles(setting) - 1;
    step = VREF / top;
    convert(setting, (k - 0.001) * step, k, k);
    convert(setting, (k + 0.001) * step, k < top ? k + 1 : top, k < top ? k + 1 : top);
  endtask

  task automatic sweep(input logic [1:0] setting);
    int n;
    n = cycles(setting);

    // a zero input sits on the threshold
    convert(setting, 0.0, 0, 1);
    exact(setting, VREF);
    exact(setting, 0.3 * VREF);

    transition(setting, 0);
    transition(setting, 1);
    transition(setting, n / 2);
    transition(setting, n - 2);
    transition(setting, n - 1);
  endtask

  task automatic out_of_range(input logic [1:0] setting);
    exact(setting, 1.5 * VREF);
    exact(setting, 0.3 * VREF);
    exact(setting, -0.5 * VREF);
    exact(setting, 0.7 * VREF);
  endtask

  // a length change inside a conversion waits for the next one
  task automatic held_length(input logic [1:0] setting, input logic [1:0] later, input int into,
                             input real level);
    int n;
    int target;
    int expected;
    string label;

    n = cycles(setting);
    expected = ideal(n, level);
    label = $sformatf("N = %0d with length moved after %0d cycles", n, into);
    length = setting;
    vin = level;
    target = valids + 1;

    repeat (RESET_CYCLES + into) @(negedge clk);
    #1;
    length = later;
    finish(label, n, target, expected, expected, n - into + 8);
  endtask

  // rst_n between clock edges in the middle of a conversion
  task automatic abort(input logic [1:0] setting, input int into, input real level);
    int seen;

    length = setting;
    vin = level;
    seen = valids;
    repeat (RESET_CYCLES + into) @(negedge clk);
    #230;
    rst_n = 1'b0;
    #1;
    check(reset === 1'b1 && valid === 1'b0, "reset asserted and valid low under rst_n");
    @(posedge clk);
    @(negedge clk);
    #170;
    rst_n = 1'b1;
    check(valids == seen, "no valid from the aborted conversion");
    exact(setting, level);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    #300;
    rst_n = 1'b1;

    sweep(2'b00);
    sweep(2'b01);
    sweep(2'b10);
    exact(2'b11, 0.3 * VREF);

    out_of_range(2'b00);
    out_of_range(2'b10);

    abort(2'b01, 500, 0.3 * VREF);
    abort(2'b00, 0, 0.6 * VREF);

    exact(2'b00, 0.3 * VREF);
    exact(2'b10, 0.6 * VREF);
    exact(2'b01, 0.45 * VREF);
    exact(2'b00, 0.999 * VREF);

    held_length(2'b10, 2'b00, 100, 0.3 * VREF);
    exact(2'b00, 0.3 * VREF);
    held_length(2'b00, 2'b10, 10, 0.7 * VREF);
    exact(2'b10, 0.7 * VREF);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
