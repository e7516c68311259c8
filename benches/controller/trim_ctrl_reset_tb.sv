// Trim controller reset test

`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

  localparam int ROUNDS = 8;
  localparam int OUTPUTS = 27;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic [3:0] sense;
  logic [23:0] fuse;
  logic trim_en;
  logic [23:0] code;
  logic busy;
  logic done;

  integer seed = 2024;
  bit checking = 1'b0;
  logic [OUTPUTS-1:0] unknown = '0;
  integer checks = 0;

  trim_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .sense(sense),
      .fuse(fuse),
      .trim_en(trim_en),
      .code(code),
      .busy(busy),
      .done(done)
  );

  always #5 clk = ~clk;

  function automatic string output_name(input int index);
    if (index < 24) return $sformatf("code[%0d]", index);
    case (index)
      24: return "done";
      25: return "busy";
      default: return "trim_en";
    endcase
  endfunction

  // Check every output bit for X and Z, reporting each bit once
  task automatic check_outputs(input string where);
    logic [OUTPUTS-1:0] outputs;
    outputs = {trim_en, busy, done, code};
    checks = checks + 1;
    for (int index = 0; index < OUTPUTS; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("reset_tb: unknown %s = %b at %0.3f ns, %s", output_name(index), outputs[index], $realtime, where);
      end
    end
  endtask

  // Check on both clock edges and just after each one
  always @(clk) begin
    if (checking) begin
      check_outputs(clk ? "rising edge" : "falling edge");
      #1 check_outputs(clk ? "1 ns after a rising edge" : "1 ns after a falling edge");
    end
  end

  // Drive start and sense unknown, or random
  task automatic scramble_inputs(input bit unknown_inputs);
    if (unknown_inputs) begin
      start = 1'bx;
      sense = 4'bxxxx;
    end else begin
      start = 1'b0;
      sense = 4'($random(seed));
    end
  endtask

  // Wait a random time of 1 to 40 ns in 0.1 ns steps, off the clock edges
  task automatic wait_random();
    #(0.05 + ($unsigned($random(seed)) % 400) / 10.0);
  endtask

  initial begin
    rst_n = 1'bx;
    fuse = 24'bx;
    scramble_inputs(1'b1);
    $display("reset_tb: %0d rounds of reset with unknown and random inputs", ROUNDS);
    #23.4;

    for (int round = 0; round < ROUNDS; round++) begin
      // Assert reset with start and sense unknown
      fuse = 24'($random(seed));
      scramble_inputs(1'b1);
      rst_n = 1'b0;
      #0.01;
      checking = 1'b1;
      check_outputs("reset asserted");
      repeat (3) begin
        wait_random();
        scramble_inputs(($random(seed) & 1) == 0);
        check_outputs("in reset");
      end

      // Release reset with start low and sense unknown
      wait_random();
      scramble_inputs(1'b1);
      start = 1'b0;
      rst_n = 1'b1;
      #0.01 check_outputs("reset released");
      repeat (2) @(posedge clk);

      // Search on random readings, cut short by the next reset from the second round on
      sense = 4'($random(seed));
      @(posedge clk) start = 1'b1;
      @(posedge clk) start = 1'b0;
      repeat (round == 0 ? 50 : 5 + $unsigned($random(seed)) % 40) begin
        @(posedge clk) sense = 4'($random(seed));
      end
      wait_random();
      $display("reset_tb: round %0d, busy %b, done %b at the next reset", round, busy, done);
    end

    checking = 1'b0;
    $display("reset_tb: done, %0d checks, %0d unknown output bits", checks, $countones(unknown));
    $finish;
  end

endmodule
