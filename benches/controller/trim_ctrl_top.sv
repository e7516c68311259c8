// Trim controller around the read path model

`timescale 1ns / 1ps

module trim_ctrl_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [23:0] fuse,
    input  logic        load_offsets,
    output logic        trim_en,
    output logic [23:0] code,
    output logic        busy,
    output logic        done,
    output logic [3:0]  q
);

  trim_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .sense(q),
      .fuse(fuse),
      .trim_en(trim_en),
      .code(code),
      .busy(busy),
      .done(done)
  );

  arksense_model model (
      .clk(clk),
      .read(1'b0),
      .trim_en(trim_en),
      .data(4'b0000),
      .trim(code),
      .q(q)
  );

  // Offsets that a testbench writes
  // Icarus gives VPI no handle on an unpacked real array, so each slice's offsets at codes
  // -31, 0 and +31 are real scalars here. They reach the model on a rising edge of
  // load_offsets, so a testbench writes all three and then pulses load_offsets; a copy on
  // every change would miss a written value equal to the scalar's old one.
  for (genvar i = 0; i < 4; i++) begin : slice
    real low_mv;
    real zero_mv;
    real high_mv;

    always @(posedge load_offsets) begin
      model.offset_mv[i][0] = low_mv;
      model.offset_mv[i][1] = zero_mv;
      model.offset_mv[i][2] = high_mv;
    end
  end

endmodule
