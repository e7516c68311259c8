// Trim controller for d_cosim

`timescale 1ns / 1ps

// d_cosim maps its node lists onto one input and one output vector, the first node
// to the most significant bit. The fuse inputs are tied low because the search never reads them.
module trim_ctrl_cosim (
    input  logic [6:0]  pins_in,
    output logic [26:0] pins_out
);

  logic clk;
  logic rst_n;
  logic start;
  logic [3:0] sense;
  logic trim_en;
  logic [23:0] code;
  logic busy;
  logic done;

  assign {clk, rst_n, start, sense} = pins_in;
  assign pins_out = {trim_en, busy, done, code};

  trim_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .sense(sense),
      .fuse(24'h000000),
      .trim_en(trim_en),
      .code(code),
      .busy(busy),
      .done(done)
  );

  // Log each vote and the result
  always @(negedge clk) begin
    if (rst_n && busy) $display("trim_ctrl: sense %b at %0.3f ns", sense, $realtime);
  end

  // Print at the end of the time step, once the last code bits have settled
  always @(posedge done) begin
    $strobe("trim_ctrl: done code %h at %0.3f ns", code, $realtime);
  end

endmodule
