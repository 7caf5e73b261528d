`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b1;
  logic        rst_n = 1'bx;
  logic [1:0]  length = 2'bxx;
  logic        decision = 1'bx;
  logic        reset;
  logic [11:0] code;
  logic        valid;

  logic [13:0] outputs;
  logic [13:0] unknown = '0;
  logic        watching = 1'b0;
  logic [15:0] lfsr = 16'hace1;
  int          samples = 0;

  adc_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .length(length),
    .decision(decision),
    .reset(reset),
    .code(code),
    .valid(valid)
  );

  always #500 clk = ~clk;

  assign outputs = {reset, valid, code};

  // decision known only once the controller has left reset
  always @(posedge clk) begin
    #100;
    if (rst_n === 1'b1 && reset === 1'b0) begin
      decision = lfsr[0];
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    end
  end

  // sampled after every edge and every output change
  always @(clk or outputs) begin
    if (watching) begin
      samples++;
      for (int i = 0; i < 14; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          if (!unknown[i]) $display("unknown output bit %0d at %0d ns: %b", i, $time, outputs);
          unknown[i] = 1'b1;
        end
    end
  end

  initial begin
    // inputs unknown through the first cycles
    repeat (3) @(negedge clk);

    #237;
    rst_n = 1'b0;
    length = 2'b00;
    #2;
    watching = 1'b1;
    repeat (3) @(negedge clk);
    #411;
    rst_n = 1'b1;

    // one whole conversion, then a pulse in the middle of the next one
    repeat (32 + 64 + 2) @(negedge clk);
    repeat (32 + 20) @(negedge clk);
    #173;
    rst_n = 1'b0;
    #300;
    rst_n = 1'b1;
    repeat (32 + 64 + 4) @(negedge clk);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
