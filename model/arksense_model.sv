// Arksense read path model

`timescale 1ns / 1ps

module arksense_model (
    input  logic        clk,
    input  logic        read,
    input  logic        trim_en,
    input  logic [3:0]  data,
    input  logic [23:0] trim,
    output logic [3:0]  q
);

  localparam int SLICES = 4;
  localparam int CODE_LIMIT = 31;
  localparam int SIDE_P = 0;
  localparam int SIDE_N = 1;

  // Corner parameters
  // The defaults are round numbers near the schematic at tt. The model bench sets each one
  // from block benches at its corner through plusargs; a testbench may also write them.
  real read_ua = 20.0;
  real replica_ns = 0.45;
  real noise_mv = 0.2;
  real access_ns = 3.5;
  integer seed = 1;

  // Sensed capacitance of each side at codes -31, 0 and +31
  real sensed_ff[2][3] = '{'{85.0, 85.0, 85.0}, '{85.0, 85.0, 85.0}};

  // Offset of each slice at codes -31, 0 and +31, positive where the slice reads 1 at zero input
  real offset_mv[SLICES][3] = '{'{-60.0, 0.0, 60.0}, '{-60.0, 0.0, 60.0}, '{-60.0, 0.0, 60.0}, '{-60.0, 0.0, 60.0}};

  // State of the last access, for benches to read
  real split_mv[SLICES];
  real input_mv[SLICES];
  real noise_now_mv[SLICES];

  // Three values at codes -31, 0 and +31 from a plusarg such as +sensed_p_ff=84,85,86
  task automatic three_from_plusarg(input string name, output bit found, output real low, output real zero, output real high);
    string text;
    found = $value$plusargs({name, "=%s"}, text);
    if (found && $sscanf(text, "%f,%f,%f", low, zero, high) != 3) $fatal(1, "arksense_model: +%s=%s needs three numbers", name, text);
  endtask

  // Load the corner from plusargs
  initial begin
    real low, zero, high;
    bit found;
    void'($value$plusargs("read_ua=%f", read_ua));
    void'($value$plusargs("replica_ns=%f", replica_ns));
    void'($value$plusargs("noise_mv=%f", noise_mv));
    void'($value$plusargs("access_ns=%f", access_ns));
    void'($value$plusargs("seed=%d", seed));
    for (int side = 0; side < 2; side++) begin
      three_from_plusarg(side == SIDE_P ? "sensed_p_ff" : "sensed_n_ff", found, low, zero, high);
      if (found) begin
        sensed_ff[side][0] = low;
        sensed_ff[side][1] = zero;
        sensed_ff[side][2] = high;
      end
    end
    for (int i = 0; i < SLICES; i++) begin
      three_from_plusarg($sformatf("offset%0d_mv", i), found, low, zero, high);
      if (found) begin
        offset_mv[i][0] = low;
        offset_mv[i][1] = zero;
        offset_mv[i][2] = high;
      end
    end
    q = '0;
  end

  // Signed trim code of a slice: bit 5 is the sign, set for a negative code
  function automatic integer signed_code(input logic [5:0] bits);
    return bits[5] ? -integer'(bits[4:0]) : integer'(bits[4:0]);
  endfunction

  // Straight line through the values at codes -31, 0 and +31, on the side of zero that code lies
  function automatic real between(input real at_low, input real at_zero, input real at_high, input integer code);
    if (code < 0) return at_zero + (at_zero - at_low) * code / CODE_LIMIT;
    return at_zero + (at_high - at_zero) * code / CODE_LIMIT;
  endfunction

  // C_S of one side of a slice at a code
  function automatic real sensed(input integer side, input integer code);
    return between(sensed_ff[side][0], sensed_ff[side][1], sensed_ff[side][2], code);
  endfunction

  // Bitline slew I_read / C_S in mV/ns (1 uA into 1 fF is 1000 mV/ns)
  function automatic real slew_mv_ns(input integer side, input integer code);
    return 1000.0 * read_ua / sensed(side, code);
  endfunction

  // Split at SAE: the falling side slews from the wordline's rise until SAE
  // A stored 1 discharges SA_N and a stored 0 discharges SA_P, so the split is positive on a correct read.
  function automatic real split_at_sae(input logic bit_value, input integer code);
    return slew_mv_ns(bit_value ? SIDE_N : SIDE_P, code) * replica_ns;
  endfunction

  // Offset of a slice at a code
  function automatic real offset_at(input integer slice, input integer code);
    return between(offset_mv[slice][0], offset_mv[slice][1], offset_mv[slice][2], code);
  endfunction

  // Gaussian noise of one decision in mV
  function automatic real noise_draw();
    integer sigma_uv;
    sigma_uv = $rtoi(noise_mv * 1000.0);
    return sigma_uv > 0 ? $dist_normal(seed, 0, sigma_uv) / 1000.0 : 0.0;
  endfunction

  // One access at each rising edge
  // With trim_en high every cycle is a strobe of equalized inputs; with read and trim_en low Q holds.
  always @(posedge clk) begin
    if (trim_en || read) begin
      for (int i = 0; i < SLICES; i++) begin
        integer code;
        code = signed_code(trim[6*i+:6]);
        split_mv[i] = trim_en ? 0.0 : split_at_sae(data[i], code);
        input_mv[i] = data[i] ? split_mv[i] : -split_mv[i];
        noise_now_mv[i] = noise_draw();
        q[i] <= #(access_ns) (input_mv[i] + offset_at(i, code) + noise_now_mv[i] > 0.0);
      end
    end
  end

endmodule
