// Reset testbench of tap_ctrl: known, all-off outputs from unknown inputs and state
`timescale 1ns/1ps

module tap_ctrl_reset_tb;

  localparam realtime PERIOD = 20.0;
  localparam int      ROUNDS = 200;
  localparam int      SEED   = 11;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'bx;
  logic       test_en = 1'bx;
  logic [1:0] sel = 2'bxx;
  wire        en_sense, en_det, en_dm;

  tap_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .test_en  (test_en),
    .sel      (sel),
    .en_sense (en_sense),
    .en_det   (en_det),
    .en_dm    (en_dm)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  wire [2:0] enables = {en_dm, en_det, en_sense};

  int failures = 0;
  int checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.3f ns: %s (enables %b)", $realtime, what, enables);
  endtask

  // Every rising edge once rst_n has first been asserted: known outputs, all off in reset.
  logic armed = 1'b0;

  always @(posedge clk) begin
    #1.0;
    if (armed) begin
      checks++;
      if ($isunknown(enables))                        fail("an enable is unknown");
      else if (rst_n === 1'b0 && enables != 3'b000)   fail("an enable on during reset");
      else if ((enables & (enables - 3'd1)) != 3'b000) fail("more than one enable on");
    end
  end

  task automatic assert_reset();
    rst_n = 1'b0;
    armed = 1'b1;
    #0.5;
    checks++;
    if (enables !== 3'b000) fail("enables not off 0.5 ns after rst_n fell");
  endtask

  int seed = SEED;

  function automatic int below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic random_inputs();
    test_en = below(2);
    sel     = below(4);
  endtask

  initial begin
    // power-up: unknown state and inputs, clock running
    repeat (3) @(posedge clk);
    #4.0;
    assert_reset();
    repeat (4) @(posedge clk);

    // release with the inputs still unknown for a clock, then known and changing
    #7.0;
    rst_n = 1'b1;
    @(posedge clk);
    #3.0;
    random_inputs();

    for (int round = 0; round < ROUNDS; round++) begin
      repeat (1 + below(8)) begin
        @(posedge clk);
        #(0.5 + below(190) * 0.1);
        random_inputs();
      end

      // reset from a random state, with the inputs going unknown or staying known
      #(below(100) * 0.1);
      if (below(2)) begin
        test_en = 1'bx;
        sel     = 2'bxx;
      end
      assert_reset();

      // sometimes with the clock stopped through the reset
      if (below(4) == 0) begin
        clock_on = 1'b0;
        #(3 * PERIOD);
        checks++;
        if (enables !== 3'b000) fail("enables not off in reset without a clock");
        clock_on = 1'b1;
      end

      repeat (1 + below(4)) @(posedge clk);
      #(0.5 + below(190) * 0.1);
      random_inputs();
      #(below(100) * 0.1);
      rst_n = 1'b1;
    end

    repeat (10) @(posedge clk);
    if (checks < 1000) fail("too few checks made");

    $display("reset checks %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
