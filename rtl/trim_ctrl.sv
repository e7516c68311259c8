// Sense-amplifier trim controller

`timescale 1ns / 1ps

module trim_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  sense,
    input  logic [23:0] fuse,
    output logic        trim_en,
    output logic [23:0] code,
    output logic        busy,
    output logic        done
);

  localparam int SLICES = 4;
  localparam int STROBES = 7;
  localparam logic [2:0] MAJORITY = 3'd4;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SIGN,
    SEARCH
  } state_t;

  state_t state;
  logic from_fuse;
  logic [2:0] strobe;
  logic [2:0] bit_index;
  logic [SLICES-1:0][2:0] votes;
  logic [SLICES-1:0] sign;
  logic [SLICES-1:0][4:0] magnitude;
  logic [SLICES-1:0] majority;
  logic [23:0] found;
  logic [4:0] trial;

  // Majority of seven with the strobe now being sampled
  always_comb begin
    for (int i = 0; i < SLICES; i++) begin
      majority[i] = (votes[i] + {2'b00, sense[i]}) >= MAJORITY;
    end
  end

  // Pack sign and magnitude per slice
  always_comb begin
    for (int i = 0; i < SLICES; i++) begin
      found[6*i+:6] = {sign[i], magnitude[i]};
    end
  end

  assign trial = 5'b00001 << bit_index;
  assign code = from_fuse ? fuse : found;

  // Every register moves on the falling edge, while the sense amplifiers are in reset
  // and their latched outputs hold the decision of the strobe just taken.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      from_fuse <= 1'b1;
      trim_en <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      strobe <= '0;
      bit_index <= '0;
      votes <= '0;
      sign <= '0;
      magnitude <= '0;
    end else begin
      case (state)

        // Start with every code at zero
        IDLE: begin
          if (start) begin
            state <= SETTLE;
            from_fuse <= 1'b0;
            trim_en <= 1'b1;
            busy <= 1'b1;
            done <= 1'b0;
            strobe <= '0;
            votes <= '0;
            sign <= '0;
            magnitude <= '0;
          end
        end

        // Drop the first strobe after trim_en rises, since the macro latches it on that edge
        SETTLE: begin
          state <= SIGN;
        end

        // Take each slice's sign from its zero-code majority
        SIGN: begin
          if (strobe != 3'(STROBES - 1)) begin
            strobe <= strobe + 3'd1;
            for (int i = 0; i < SLICES; i++) votes[i] <= votes[i] + {2'b00, sense[i]};
          end else begin
            state <= SEARCH;
            strobe <= '0;
            votes <= '0;
            bit_index <= 3'd4;
            sign <= majority;
            for (int i = 0; i < SLICES; i++) magnitude[i] <= 5'b10000;
          end
        end

        // Keep a trial bit while the slice still decides as its sign did
        SEARCH: begin
          if (strobe != 3'(STROBES - 1)) begin
            strobe <= strobe + 3'd1;
            for (int i = 0; i < SLICES; i++) votes[i] <= votes[i] + {2'b00, sense[i]};
          end else begin
            strobe <= '0;
            votes <= '0;
            for (int i = 0; i < SLICES; i++) begin
              magnitude[i] <= (majority[i] == sign[i] ? magnitude[i] : magnitude[i] & ~trial) | (trial >> 1);
            end
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
            end else begin
              state <= IDLE;
              trim_en <= 1'b0;
              busy <= 1'b0;
              done <= 1'b1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
