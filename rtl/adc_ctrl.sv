`timescale 1ns / 1ps

module adc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  length,
    input  logic        decision,
    output logic        reset,
    output logic [11:0] code,
    output logic        valid
);

  localparam int RESET_CYCLES = 32;

  logic [12:0] cycles;
  logic [12:0] cycle;
  logic [12:0] count;
  logic [12:0] total;
  logic [1:0]  length_held;

  always_comb begin
    case (length_held)
      2'b00:   cycles = 13'd64;
      2'b01:   cycles = 13'd1024;
      default: cycles = 13'd4096;
    endcase
  end

  assign total = count + {12'd0, decision};

  // reset and the count move on the falling edge, when decision is settled
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset <= 1'b1;
      cycle <= '0;
      count <= '0;
      code  <= '0;
      valid <= 1'b0;
      length_held <= 2'b00;
    end else if (reset) begin
      valid <= 1'b0;
      count <= '0;
      // the length is taken in reset, so a change lands at the next conversion
      length_held <= length;
      if (cycle == RESET_CYCLES - 1) begin
        reset <= 1'b0;
        cycle <= '0;
      end else begin
        cycle <= cycle + 13'd1;
      end
    end else if (cycle == cycles - 13'd1) begin
      code  <= total[12] ? 12'hfff : total[11:0];
      valid <= 1'b1;
      reset <= 1'b1;
      cycle <= '0;
      count <= '0;
    end else begin
      count <= total;
      cycle <= cycle + 13'd1;
    end
  end

endmodule
