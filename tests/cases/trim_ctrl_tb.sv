// Trim controller against a model comparator

`timescale 1ns / 1ps

module trim_ctrl_tb;

  localparam int SLICES = 4;
  localparam int VOTES = 6;
  localparam int STROBES = 7;
  localparam int LIMIT = 60;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [3:0] sense = 4'b0000;
  logic [23:0] fuse = 24'h9b_5a_c3;
  logic trim_en;
  logic [23:0] code;
  logic busy;
  logic done;

  integer offset_uv[SLICES];
  integer step_uv = 1800;
  integer flips = 0;
  integer failures = 0;
  integer strobes_in_trim = 0;
  integer cycles = 0;
  bit latched_trim = 1'b0;

  trim_ctrl dut (.*);

  always #5 clk = ~clk;

  // Signed trim of one slice in uV, positive toward 0
  function automatic integer applied_uv(input logic [5:0] slice_code);
    integer size;
    size = slice_code[4:0] * step_uv;
    return slice_code[5] ? size : -size;
  endfunction

  // Code as a signed integer, negative where the sign bit is set
  function automatic integer signed_code(input logic [5:0] slice_code);
    return slice_code[5] ? -integer'(slice_code[4:0]) : integer'(slice_code[4:0]);
  endfunction

  // Expected code of one slice, searched the way the comparator decides
  function automatic logic [5:0] expected(input integer offset);
    logic sign;
    integer magnitude;
    sign = offset > 0;
    magnitude = 0;
    for (int m = 0; m < 32; m++) begin
      if (sign ? (offset - m * step_uv > 0) : (offset + m * step_uv <= 0)) magnitude = m;
    end
    return {sign, 5'(magnitude)};
  endfunction

  // Decide at each strobe; X on the first strobe in trim mode, and three of
  // every seven votes inverted on the slices named in flips
  always @(posedge clk) begin
    integer position;
    if (trim_en) begin
      position = (strobes_in_trim - 1) % STROBES;
      for (int i = 0; i < SLICES; i++) begin
        if (!latched_trim) begin
          sense[i] <= 1'bx;
        end else begin
          sense[i] <= ((offset_uv[i] - applied_uv(code[6*i+:6])) > 0)
              ^ (flips[i] && (position == 0 || position == 2 || position == 4));
        end
      end
      strobes_in_trim <= strobes_in_trim + 1;
    end
    latched_trim <= trim_en;
  end

  // Check that code and trim_en move only while clk is low
  always @(code or trim_en) begin
    if (rst_n && clk !== 1'b0) begin
      $display("error: code or trim_en changed at %0t while clk is high", $time);
      failures++;
    end
  end

  initial begin
    for (int i = 0; i < SLICES; i++) begin
      integer given;
      given = 0;
      void'($value$plusargs($sformatf("offset%0d=%%d", i), given));
      offset_uv[i] = given;
    end
    void'($value$plusargs("step=%d", step_uv));
    void'($value$plusargs("flips=%d", flips));
    $display("offsets (uV) %0d %0d %0d %0d, step %0d uV, flips %0d",
             offset_uv[0], offset_uv[1], offset_uv[2], offset_uv[3], step_uv, flips);

    // Reset
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    if ({trim_en, busy, done} !== 3'b000 || code !== fuse) begin
      $display("error: after reset trim_en %b busy %b done %b code %h, fuse %h", trim_en, busy, done, code, fuse);
      failures++;
    end

    // Start between falling edges
    @(posedge clk);
    #2 start = 1'b1;
    @(posedge clk);
    #2 start = 1'b0;

    // Count falling edges to done
    while (!done && cycles < LIMIT) begin
      @(negedge clk);
      cycles++;
      if (!done && !busy) begin
        $display("error: busy low before done at cycle %0d", cycles);
        failures++;
      end
    end
    #1;
    $display("cycles = %0d", cycles);
    if (!done) begin
      $display("error: done never rose within %0d cycles", LIMIT);
      failures++;
    end
    if (trim_en !== 1'b0 || busy !== 1'b0) begin
      $display("error: trim_en %b busy %b after done", trim_en, busy);
      failures++;
    end

    // Compare the found codes
    for (int i = 0; i < SLICES; i++) begin
      logic [5:0] want;
      logic [5:0] got;
      integer residual;
      want = expected(offset_uv[i]);
      got = code[6*i+:6];
      residual = offset_uv[i] - applied_uv(got);
      $display("slice %0d: code = %0d expected %0d residual_uv = %0d", i,
               signed_code(got), signed_code(want), residual);
      if (got !== want) begin
        $display("error: slice %0d found %b, expected %b", i, got, want);
        failures++;
      end
      if ((residual >= step_uv || residual <= -step_uv) && got[4:0] != 5'd31) begin
        $display("error: slice %0d residual %0d uV is a step or more", i, residual);
        failures++;
      end
    end

    // Hold the codes after done
    repeat (5) @(negedge clk);
    if (code !== {expected(offset_uv[3]), expected(offset_uv[2]), expected(offset_uv[1]), expected(offset_uv[0])} || !done) begin
      $display("error: code %h or done %b did not hold", code, done);
      failures++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
