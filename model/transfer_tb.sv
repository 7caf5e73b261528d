`timescale 1ns / 1ps

module transfer_tb;

  parameter int LANES = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] length = 2'b00;
  real vref = 1.0;
  real start = 0.0;
  real step = 0.01;
  int  points = 1;
  int  batch = 0;
  int  out;
  string path;
  real vin [LANES];
  logic reset [LANES];
  logic decision [LANES];
  logic [11:0] code [LANES];
  logic valid [LANES];

  // one model and one controller a lane, all on the same clock
  for (genvar lane = 0; lane < LANES; lane++) begin : channel
    adc_model model (.vin(vin[lane]), .vref(vref), .clk(clk), .reset(reset[lane]), .decision(decision[lane]));
    adc_ctrl control (.clk(clk), .rst_n(rst_n), .length(length), .decision(decision[lane]),
                      .reset(reset[lane]), .code(code[lane]), .valid(valid[lane]));
  end

  always #500 clk = ~clk;

  task automatic load_inputs;
    for (int lane = 0; lane < LANES; lane++) vin[lane] = start + step * (batch * LANES + lane);
  endtask

  initial begin
    int cycles;
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "transfer_tb: +cycles missing");
    if (!$value$plusargs("start=%f", start)) $fatal(1, "transfer_tb: +start missing");
    if (!$value$plusargs("step=%f", step)) $fatal(1, "transfer_tb: +step missing");
    if (!$value$plusargs("points=%d", points)) $fatal(1, "transfer_tb: +points missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "transfer_tb: +out missing");
    case (cycles)
      64:      length = 2'b00;
      1024:    length = 2'b01;
      4096:    length = 2'b10;
      default: $fatal(1, "transfer_tb: %0d cycles is no conversion length", cycles);
    endcase
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "transfer_tb: cannot write %s", path);
    load_inputs();
    #1250 rst_n = 1'b1;
  end

  // codes are loaded on the falling edge; the next inputs go in during reset
  always @(posedge valid[0]) begin
    for (int lane = 0; lane < LANES; lane++) begin
      if (!valid[lane]) $fatal(1, "transfer_tb: lanes out of step");
      if (batch * LANES + lane < points) $fwrite(out, "%.12e %0d\n", vin[lane], code[lane]);
    end
    batch++;
    if (batch * LANES >= points) begin
      $fclose(out);
      $finish;
    end
    load_inputs();
  end

endmodule
