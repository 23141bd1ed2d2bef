// Calibration logic testbench
`timescale 1ns / 1ps

module cal_sar_tb;

  // DAC and sense path
  localparam real BaseCurrent = 8.0e-3;
  localparam real LsbCurrent = 8.0e-3 / 63;
  localparam real SenseRatio = 8.0;
  localparam real SenseResistor = 600.0;
  localparam real Lsb = LsbCurrent / SenseRatio * SenseResistor;

  // Search timing
  localparam int WaitCycles = 32;
  localparam int TrialCycles = 4;
  localparam int LockCycle = 57;
  localparam int LockLimit = 64;
  localparam int HoldCycles = 16;
  localparam int CycleLimit = 100000;

  logic       clk = 1'b0;
  logic       rstn = 1'b0;
  logic       cmp;
  logic [5:0] code;
  logic       calen;
  logic       lock;

  real        rref = 0.0;
  real        threshold = 0.9;
  real        offset = 0.0;
  real        offsets[4] = '{-4.0e-3, -1.5e-3, 1.5e-3, 4.0e-3};
  int         checks = 0;
  int         failures = 0;

  cal_sar dut (
      .clk  (clk),
      .rstn (rstn),
      .cmp  (cmp),
      .code (code),
      .calen(calen),
      .lock (lock)
  );

  // Run the 50 MHz clock
  always #10 clk = ~clk;

  // Map a code to RREF
  function automatic real rref_at(input real steps);
    return (BaseCurrent + steps * LsbCurrent) / SenseRatio * SenseResistor;
  endfunction

  // Settle RREF after each step
  // The half-LSB unit is on while CALEN is low.
  always @(code or calen) rref <= #5 rref_at(real'(code) + (calen === 1'b0 ? 0.5 : 0.0));

  // Decide on the rising edge as the StrongARM does
  // The decision reaches CMP 2 ns after the edge and is held through the precharge,
  // so the logic samples the one taken a cycle earlier.
  always @(posedge clk) cmp <= #2 (rref + offset > threshold);

  // Count and report checks
  function automatic void check(input bit passed, input string message);
    checks++;
    if (!passed) begin
      failures++;
      $display("cal_sar_tb: FAIL %s", message);
    end
  endfunction

  // Assert reset between edges and hold it for three cycles
  task automatic assert_reset(input int delay, input string name);
    bit held = 1'b1;

    @(posedge clk);
    #(delay);
    rstn = 1'b0;
    #1;
    check(code === 6'd32 && calen === 1'b1 && lock === 1'b0,
          $sformatf("%s: outputs code %0d, calen %b, lock %b 1 ns after reset", name, code, calen,
                    lock));

    repeat (3) begin
      @(posedge clk);
      #1;
      if (code !== 6'd32 || calen !== 1'b1 || lock !== 1'b0) held = 1'b0;
    end
    check(held, $sformatf("%s: outputs left their reset values while reset was held", name));
  endtask

  // Follow a search from release and judge it
  task automatic observe(input int expected, input bit centred, input string name);
    int         lock_cycle = 0;
    int         calen_cycle = 0;
    int         stray_cycle = 0;
    int         held_until = 0;
    int         start[6];
    logic [5:0] last_code;
    logic [5:0] locked_code;

    start[5] = WaitCycles;
    for (int b = 0; b < 5; b++) start[b] = 0;
    last_code = code;

    // Count edges until lock
    for (int cycle = 1; cycle <= LockLimit && lock_cycle == 0; cycle++) begin
      @(posedge clk);
      #1;
      for (int b = 0; b < 5; b++)
        if (code[b] === 1'b1 && last_code[b] !== 1'b1 && start[b] == 0) start[b] = cycle;
      if (code !== last_code && stray_cycle == 0 &&
          (cycle <= WaitCycles || (cycle - WaitCycles) % TrialCycles != 0))
        stray_cycle = cycle;
      if (calen !== 1'b1 && calen_cycle == 0) calen_cycle = cycle;
      if (lock === 1'b1) lock_cycle = cycle;
      last_code = code;
    end
    locked_code = code;

    check(lock_cycle != 0, $sformatf("%s: no lock within %0d cycles", name, LockLimit));
    check(lock_cycle == LockCycle,
          $sformatf("%s: lock rose at cycle %0d, expected %0d", name, lock_cycle, LockCycle));
    check(calen_cycle == lock_cycle && calen === 1'b0,
          $sformatf("%s: calen fell at cycle %0d and lock rose at cycle %0d", name, calen_cycle,
                    lock_cycle));
    check(locked_code === 6'(expected),
          $sformatf("%s: locked to code %0d, expected %0d", name, locked_code, expected));
    check(stray_cycle == 0, $sformatf("%s: code stepped at cycle %0d, inside the wait or a trial",
                                      name, stray_cycle));

    // Count the edges of each trial
    for (int b = 5; b >= 0; b--) begin
      int finish = (b > 0) ? start[b-1] : lock_cycle - 1;
      check(start[b] > 0 && finish - start[b] == TrialCycles,
            $sformatf("%s: trial of bit %0d ran from cycle %0d to %0d, expected %0d cycles", name,
                      b, start[b], finish, TrialCycles));
    end

    // Watch the outputs hold after lock
    if (lock_cycle != 0) begin
      held_until = HoldCycles;
      for (int cycle = 1; cycle <= HoldCycles; cycle++) begin
        @(posedge clk);
        #1;
        if (held_until == HoldCycles && (code !== locked_code || calen !== 1'b0 || lock !== 1'b1))
          held_until = cycle - 1;
        if (centred && cycle == 1)
          check(rref - threshold < Lsb / 4 && threshold - rref < Lsb / 4,
                $sformatf("%s: RREF %.1f mV off the threshold after lock", name,
                          1000.0 * (rref - threshold)));
      end
    end
    check(held_until == HoldCycles,
          $sformatf("%s: outputs held for %0d of %0d cycles after lock", name, held_until,
                    HoldCycles));
  endtask

  // Run one whole search
  task automatic search(input real level, input real comparator_offset, input int expected,
                        input bit centred, input int delay, input string name);
    assert_reset(delay, name);
    threshold = level;
    offset = comparator_offset;

    @(negedge clk);
    rstn = 1'b1;
    observe(expected, centred, name);
  endtask

  // Stop a bench that no longer ends
  initial begin
    repeat (CycleLimit) @(posedge clk);
    $display("cal_sar_tb: stopped after %0d cycles without finishing", CycleLimit);
    $finish;
  end

  initial begin
    int first_target;
    int next_target;

    // Sweep every target with offsets inside its code
    // The threshold stands in for the spread of the sense path, which moves the
    // lock code in the same way, and sits half an LSB above the target's RREF.
    $display("cal_sar_tb: sweeping targets 0 to 63, %0d offsets each", $size(offsets));
    for (int target = 0; target < 64; target++) begin
      foreach (offsets[i])
        search(rref_at(target + 0.5), offsets[i], target, 1'b1, 7,
               $sformatf("target %0d, offset %+.1f mV", target, 1000.0 * offsets[i]));
      if (target % 16 == 15)
        $display("cal_sar_tb: targets up to %0d done, %0d failures so far", target, failures);
    end

    // Saturate at both ends
    $display("cal_sar_tb: saturating at codes 0 and 63");
    foreach (offsets[i]) begin
      search(rref_at(-3.0), offsets[i], 0, 1'b0, 7,
             $sformatf("below code 0, offset %+.1f mV", 1000.0 * offsets[i]));
      search(rref_at(66.0), offsets[i], 63, 1'b0, 15,
             $sformatf("above code 63, offset %+.1f mV", 1000.0 * offsets[i]));
    end

    // Interrupt a search in every cycle, then search again
    // Targets 5 and 58 move the code away from 32 from the first decision on.
    $display("cal_sar_tb: resetting in cycles 1 to 62 of a search");
    for (int cycle = 1; cycle <= 62; cycle++) begin
      first_target = (cycle % 2) ? 5 : 58;
      next_target = (cycle * 23 + 11) % 64;
      assert_reset(7, $sformatf("before reset in cycle %0d", cycle));
      threshold = rref_at(first_target + 0.5);
      offset = 2.0e-3;

      @(negedge clk);
      rstn = 1'b1;
      repeat (cycle - 1) @(posedge clk);
      search(rref_at(next_target + 0.5), (cycle % 3) ? -3.0e-3 : 3.0e-3, next_target, 1'b1,
             (cycle % 2) ? 7 : 15,
             $sformatf("reset in cycle %0d, then target %0d", cycle, next_target));
    end

    $display("cal_sar_tb: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
