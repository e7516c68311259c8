// Reads of the read path model

`timescale 1ns / 1ps

module model_reads;

  localparam int SLICES = 4;
  localparam int READS_MAX = 8;

  logic clk = 1'b0;
  logic read = 1'b0;
  logic trim_en = 1'b0;
  logic [3:0] data = '0;
  logic [23:0] trim = '0;
  logic [3:0] q;

  integer codes[SLICES];
  logic [3:0] stored[READS_MAX];
  integer reads = 0;

  arksense_model model (.*);

  // Sign and magnitude of a signed code
  function automatic logic [5:0] code_bits(input integer code);
    return {code < 0, 5'(code < 0 ? -code : code)};
  endfunction

  initial begin
    string name;

    // Take the codes and the stored bits of each read
    if (!$value$plusargs("codes=%s", name) || $sscanf(name, "%d,%d,%d,%d", codes[0], codes[1], codes[2], codes[3]) != 4)
      $fatal(1, "model_reads: +codes=C0,C1,C2,C3 is missing or garbled");
    for (int r = 0; r < READS_MAX; r++) begin
      logic [3:0] bits;
      if ($value$plusargs($sformatf("stored%0d=%%b", r), bits)) begin
        stored[r] = bits;
        reads = r + 1;
      end
    end
    if (reads == 0) $fatal(1, "model_reads: no +storedN=BITS given");
    for (int i = 0; i < SLICES; i++) trim[6*i+:6] = code_bits(codes[i]);

    // Read once a cycle at 100 MHz
    read = 1'b1;
    for (int r = 0; r < reads; r++) begin
      data = stored[r];
      #5 clk = 1'b1;
      #1;
      for (int i = 0; i < SLICES; i++)
        $display("read %0d slice %0d code %0d stored %0d split_mv = %.4f", r, i, codes[i], stored[r][i], model.split_mv[i]);
      #4 clk = 1'b0;
    end
    $finish;
  end

endmodule
