`timescale 1ns / 1ps

module watchdog_tb;

  logic clk_logic = 1'b0, clk_count = 1'b0;
  logic rst_n = 1'b0, running = 1'b0;
  logic ref_lost;
  int   passed = 0, failed = 0;

  txpll_watchdog dut (
    .clk_logic, .rst_logic_n(rst_n), .clk_count, .rst_count_n(rst_n), .ref_lost
  );

  // CLOCKS
  // clk_logic stops low and restarts with a rising edge 4 ns after running rises.
  always #8 clk_count = ~clk_count;

  always begin
    wait (running);
    while (running) begin
      #4 clk_logic = 1'b1;
      #4 clk_logic = 1'b0;
    end
  end

  task automatic check(input string name, input bit good);
    if (good) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // ONE PHASE
  // phase_ns places the clk_logic edges against clk_count, which runs at
  // exactly half their rate as in lock. A phase of 4 ns puts every clk_count
  // edge on a clk_logic edge.
  task automatic run_phase(input real phase_ns);
    int    edges;
    bit    fired;
    string tag;

    tag = $sformatf("phase %.3f ns", phase_ns);
    running = 1'b0;
    wait (!clk_logic);
    rst_n = 1'b0;
    @(posedge clk_count);
    #(phase_ns) running = 1'b1;
    repeat (4) @(posedge clk_count);
    rst_n = 1'b1;

    // 50 us in lock
    fired = 1'b0;
    repeat (3125) @(posedge clk_count) fired |= ref_lost;
    check({tag, ", ref_lost in lock"}, !fired);

    // reference stops just after a heartbeat edge
    // The edge takes two clk_count edges to cross and one more to be seen, and
    // ref_lost follows 64 edges later.
    @(dut.heartbeat);
    running = 1'b0;
    edges = 0;
    while (!ref_lost && edges < 200) begin
      @(posedge clk_count) edges++;
      @(negedge clk_count);
    end
    check($sformatf("%s, ref_lost after %0d clk_count edges", tag, edges), edges == 67 || edges == 68);

    // reference returns
    running = 1'b1;
    edges = 0;
    while (ref_lost && edges < 200) begin
      @(posedge clk_count) edges++;
      @(negedge clk_count);
    end
    check($sformatf("%s, ref_lost clear after %0d clk_count edges", tag, edges), edges <= 10);
  endtask

  initial begin
    run_phase(0.0);
    run_phase(0.001);
    run_phase(2.0);
    run_phase(3.999);
    run_phase(4.0);
    run_phase(4.001);
    run_phase(6.0);
    run_phase(7.999);
    run_phase(12.0);
    $display("watchdog_tb: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "watchdog_tb failed");
    $finish(0);
  end

endmodule
