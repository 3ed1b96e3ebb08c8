// Self-checking testbench of tap_ctrl: directed sequences, then a fixed-seed random sequence
`timescale 1ns/1ps

module tap_ctrl_tb;

  localparam realtime PERIOD = 20.0;

  // Bounds in clock periods. A selection must be in place SETTLE_CLOCKS after the request stops
  // changing, or RESET_CLOCKS after rst_n is released, and a code counts as requested only once
  // the tester has held it for a whole period, so a code seen for part of a clock (skew between
  // the sel bits) is never a valid selection.
  localparam int SETTLE_CLOCKS = 5;
  localparam int RESET_CLOCKS  = 7;
  localparam int RANDOM_STEPS  = 4000;
  localparam int SEED          = 7;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic [1:0] sel = 2'd0;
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

  always #(PERIOD / 2) clk = ~clk;

  wire [2:0] enables = {en_dm, en_det, en_sense};

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.3f ns: %s (enables %b)", $realtime, what, enables);
  endtask

  function automatic logic [2:0] onehot(input logic [1:0] code);
    case (code)
      2'd0:    return 3'b001;
      2'd1:    return 3'b010;
      2'd2:    return 3'b100;
      default: return 3'b000;
    endcase
  endfunction

  // what the tester asks for, with the time it last changed
  logic [1:0] request = 2'd3;
  realtime    changed_at = 0.0;
  realtime    released_at = 0.0;
  realtime    held_until [0:3] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};

  always @(test_en or sel) begin
    logic [1:0] code;
    code = test_en ? sel : 2'd3;
    if (code !== request) begin
      if ($realtime - changed_at >= PERIOD) held_until[request] = $realtime;
      request    = code;
      changed_at = $realtime;
    end
  end

  always @(posedge rst_n) released_at = $realtime;

  function automatic bit was_requested(input logic [2:0] selection);
    for (int code = 0; code < 3; code++)
      if (onehot(code) == selection)
        return (request == code && $realtime - changed_at >= PERIOD)
            || ($realtime - held_until[code] <= SETTLE_CLOCKS * PERIOD);
    return 0;
  endfunction

  // outputs move only on a clock edge, or off at reset
  realtime last_edge = -1.0;

  always @(posedge clk) last_edge = $realtime;

  always @(enables)
    if (rst_n === 1'b1 && $realtime != last_edge)
      fail("an enable moved away from a clock edge");

  always @(negedge rst_n) begin
    #0.5;
    if (enables !== 3'b000) fail("enables still on 0.5 ns after rst_n fell");
  end

  // checks once a clock, half a period after the edge
  logic [2:0] previous = 3'b000;
  logic [2:0] last_selection = 3'b000;
  int         off_clocks = 0;
  int         makes = 0, breaks = 0, settled_checks = 0;

  always @(negedge clk) begin
    if ($isunknown(enables))
      fail("an enable is unknown");
    else if ((enables & (enables - 3'd1)) != 3'b000)
      fail("more than one enable on");
    else begin
      if (rst_n !== 1'b1 && enables != 3'b000) fail("an enable on during reset");

      if (enables == 3'b000) begin
        off_clocks++;
      end else begin
        if (previous == 3'b000) begin
          makes++;
          if (!was_requested(enables)) fail("selection of a code that was never requested");
          if (last_selection != 3'b000 && last_selection != enables) begin
            breaks++;
            if (off_clocks < 1) fail("no break between two selections");
          end
        end else if (enables != previous) begin
          fail("one selection changed straight into another");
        end
        last_selection = enables;
        off_clocks = 0;
      end

      if (rst_n === 1'b1
          && $realtime - changed_at >= SETTLE_CLOCKS * PERIOD
          && $realtime - released_at >= RESET_CLOCKS * PERIOD) begin
        settled_checks++;
        if (enables != onehot(request)) fail("wrong selection after the request settled");
      end
    end
    previous = enables;
  end

  // stimulus helpers
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // inputs change at an offset after a rising edge
  task automatic after_edge(input realtime offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic ask(input logic enable, input logic [1:0] code);
    test_en = enable;
    sel     = code;
  endtask

  // The inputs flagged in early change 0.2 ns before a rising edge and the others 0.2 ns
  // after it, as separately routed tester pins skew across a sampling edge.
  task automatic ask_skewed(input logic enable, input logic [1:0] code, input logic [2:0] early);
    @(negedge clk);
    #(PERIOD / 2 - 0.2);
    if (early[2]) test_en = enable;
    if (early[1]) sel[1] = code[1];
    if (early[0]) sel[0] = code[0];
    #0.4;
    test_en = enable;
    sel     = code;
  endtask

  // edges from a change of the inputs to the matching enables, up to a limit
  int worst_make = 0, worst_switch = 0, worst_off = 0, worst_reset = 0;

  task automatic measure(input logic [2:0] expected, inout int worst);
    int edges;
    edges = 0;
    while (enables !== expected && edges < 20) begin
      @(posedge clk);
      #0.1;
      edges++;
    end
    if (enables !== expected) fail("expected enables never came");
    if (edges > worst) worst = edges;
  endtask

  task automatic select_and_measure(input logic enable, input logic [1:0] code, input realtime offset);
    logic [2:0] start;
    start = enables;
    after_edge(offset);
    ask(enable, code);
    if (onehot(enable ? code : 2'd3) == 3'b000) measure(3'b000, worst_off);
    else if (start == 3'b000)                   measure(onehot(code), worst_make);
    else                                        measure(onehot(code), worst_switch);
    clocks(SETTLE_CLOCKS);
  endtask

  // random sequence
  int seed = SEED;

  function automatic int below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic random_step();
    int          action;
    logic        enable;
    logic [1:0]  code;
    action = below(100);
    enable = below(4) != 0;
    code   = below(4);
    #(below(6 * 200) * 0.1);
    if (action < 6) begin
      #0.3;
      rst_n = 1'b0;
      #(1.0 + below(3 * 200) * 0.1);
      rst_n = 1'b1;
    end else if (action < 30) begin
      ask_skewed(enable, code, below(8));
    end else begin
      ask(enable, code);
    end
  endtask

  initial begin
    // reset with a selection waiting
    ask(1'b1, 2'd0);
    clocks(4);
    #3.1;
    rst_n = 1'b1;
    measure(3'b001, worst_reset);
    clocks(SETTLE_CLOCKS);

    // every code in turn, changes at several places in the clock
    select_and_measure(1'b1, 2'd1, 0.1);
    select_and_measure(1'b1, 2'd2, 9.7);
    select_and_measure(1'b1, 2'd3, 19.9);
    select_and_measure(1'b1, 2'd0, 4.2);
    select_and_measure(1'b1, 2'd2, 15.0);
    select_and_measure(1'b1, 2'd1, 0.5);
    select_and_measure(1'b1, 2'd0, 12.3);
    select_and_measure(1'b0, 2'd0, 6.6);
    select_and_measure(1'b1, 2'd0, 18.8);

    // skewed bits: 0 -> 3 and back, 1 -> 2 and back, both orders
    ask_skewed(1'b1, 2'd3, 3'b001); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b1, 2'd0, 3'b010); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b1, 2'd3, 3'b010); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b1, 2'd0, 3'b001); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b1, 2'd1, 3'b000); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b1, 2'd2, 3'b001); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b1, 2'd1, 3'b010); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b1, 2'd2, 3'b010); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b1, 2'd1, 3'b001); clocks(SETTLE_CLOCKS + 1);

    // test_en against sel: off together with a change of sel, on with a new sel
    ask_skewed(1'b0, 2'd2, 3'b100); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b1, 2'd0, 3'b011); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b0, 2'd3, 3'b011); clocks(SETTLE_CLOCKS + 1);
    ask_skewed(1'b1, 2'd2, 3'b100); clocks(SETTLE_CLOCKS + 1);

    // test_en pulses of part of a clock, one clock and three clocks
    after_edge(5.0); ask(1'b0, 2'd1); clocks(SETTLE_CLOCKS);
    after_edge(5.0); test_en = 1'b1; #7.0;  test_en = 1'b0; clocks(SETTLE_CLOCKS);
    after_edge(5.0); test_en = 1'b1; #20.0; test_en = 1'b0; clocks(SETTLE_CLOCKS);
    after_edge(5.0); test_en = 1'b1; #60.0; test_en = 1'b0; clocks(SETTLE_CLOCKS);
    after_edge(5.0); test_en = 1'b1;        clocks(SETTLE_CLOCKS + 1);
    after_edge(5.0); test_en = 1'b0; #20.0; test_en = 1'b1; clocks(SETTLE_CLOCKS + 1);

    // reset in the middle of a selection, long and short
    after_edge(8.0);  rst_n = 1'b0;
    clocks(3);
    #5.5;             rst_n = 1'b1;
    measure(3'b010, worst_reset);
    clocks(SETTLE_CLOCKS);
    after_edge(13.0); rst_n = 1'b0; #4.0; rst_n = 1'b1;
    measure(3'b010, worst_reset);
    clocks(SETTLE_CLOCKS);

    // a new selection asked for during reset
    after_edge(2.0);  rst_n = 1'b0;
    after_edge(9.0);  ask(1'b1, 2'd2);
    clocks(2);
    #11.0;            rst_n = 1'b1;
    measure(3'b100, worst_reset);
    clocks(SETTLE_CLOCKS);

    // random changes, skews and resets
    for (int step = 0; step < RANDOM_STEPS; step++) random_step();
    clocks(SETTLE_CLOCKS + 2);

    // a bench that saw no switch or settled check proves nothing
    if (makes < 100 || breaks < 50 || settled_checks < 1000) fail("too few checks made");

    $display("latency in rising edges from a change: make %0d, switch %0d, off %0d, from rst_n release %0d",
             worst_make, worst_switch, worst_off, worst_reset);
    $display("selections %0d, switches %0d, settled checks %0d", makes, breaks, settled_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
