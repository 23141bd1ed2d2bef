// Calibration logic reset test
`timescale 1ns / 1ps

module cal_sar_reset_tb;

  localparam int CycleLimit = 1000;

  logic       clk = 1'bx;
  logic       rstn = 1'b1;
  logic       cmp = 1'bx;
  logic [5:0] code;
  logic       calen;
  logic       lock;

  logic       watching = 1'b0;
  logic [7:0] flagged = '0;
  int         unknowns = 0;
  string      phase = "before reset";
  logic       levels[4] = '{1'bx, 1'bz, 1'b0, 1'b1};

  cal_sar dut (
      .clk  (clk),
      .rstn (rstn),
      .cmp  (cmp),
      .code (code),
      .calen(calen),
      .lock (lock)
  );

  // Name an output pin
  function automatic string pin_name(input int index);
    if (index < 6) return $sformatf("code[%0d]", index);
    return (index == 6) ? "calen" : "lock";
  endfunction

  // Count each unknown pin once
  always @(code or calen or lock or watching) begin
    logic [7:0] pins;

    pins = {lock, calen, code};
    if (watching)
      for (int i = 0; i < 8; i++)
        if ($isunknown(pins[i]) && !flagged[i]) begin
          flagged[i] = 1'b1;
          unknowns++;
          $display("cal_sar_reset_tb: %s is %b %s, at %0d ns", pin_name(i), pins[i], phase,
                   $time);
        end
  end

  // Run the clock for some cycles
  task automatic run(input int cycles, input logic decision_known);
    repeat (cycles) begin
      cmp = decision_known ? $urandom_range(1, 0) : levels[$urandom_range(1, 0)];
      clk = 1'b1;
      #10;
      clk = 1'b0;
      #10;
    end
  endtask

  // Stop a test that no longer ends
  initial begin
    repeat (CycleLimit) @(posedge clk);
    $display("cal_sar_reset_tb: stopped after %0d cycles without finishing", CycleLimit);
    $finish;
  end

  initial begin
    // Assert reset from power-up with clock and comparator unknown
    $display("cal_sar_reset_tb: asserting reset with clk and cmp unknown");
    #5;
    rstn = 1'b0;
    #1;
    phase = "during reset";
    watching = 1'b1;

    // Walk clk and cmp through every level pair
    foreach (levels[i])
      foreach (levels[j]) begin
        clk = levels[i];
        cmp = levels[j];
        #3;
      end

    // Clock in reset with cmp unknown
    clk = 1'b0;
    #10;
    run(5, 1'b0);

    // Release with cmp still unknown
    // The wait ignores cmp, so it stays unknown through half of it.
    $display("cal_sar_reset_tb: releasing reset");
    phase = "right after release";
    rstn = 1'b1;
    run(1, 1'b0);
    phase = "in the wait";
    run(15, 1'b0);

    // Search and lock on known decisions
    phase = "during the search";
    run(41, 1'b1);
    phase = "after lock";
    run(20, 1'b1);

    // Reset again with the clock stopped unknown
    $display("cal_sar_reset_tb: resetting after lock with clk unknown");
    clk = 1'bx;
    cmp = 1'bz;
    phase = "during the second reset";
    rstn = 1'b0;
    #7;
    clk = 1'b0;
    run(3, 1'b0);
    phase = "after the second release";
    rstn = 1'b1;
    run(10, 1'b0);

    $display("cal_sar_reset_tb: %0d of 8 output pins found unknown", unknowns);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
