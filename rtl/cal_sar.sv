// Modulation current calibration
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rstn,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       calen,
    output logic       lock
);

  // The sense cascode amplifier needs up to about 0.6 us to leave its rail
  // once CALEN rises, so the first trial waits 32 cycles.
  localparam int WaitCycles = 32;
  localparam int TrialCycles = 4;

  typedef enum logic [1:0] {
    Waiting,
    Trying,
    Done
  } state_t;

  state_t     state;
  logic [4:0] count;
  logic [2:0] bit_index;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      state     <= Waiting;
      count     <= '0;
      bit_index <= 3'd5;
      code      <= 6'd32;
      calen     <= 1'b1;
      lock      <= 1'b0;
    end else begin
      case (state)
        // let the bias and the reference settle at code 32
        Waiting: begin
          if (count == 5'(WaitCycles - 1)) begin
            count <= '0;
            state <= Trying;
          end else begin
            count <= count + 5'd1;
          end
        end

        // keep the trial bit while RREF stays below VREF
        Trying: begin
          if (count == 5'(TrialCycles - 1)) begin
            count <= '0;
            if (cmp) code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= Done;
            end else begin
              code[bit_index-1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            count <= count + 5'd1;
          end
        end

        // hold the code and switch in the half-LSB unit
        default: begin
          calen <= 1'b0;
          lock  <= 1'b1;
        end
      endcase
    end
  end

endmodule
