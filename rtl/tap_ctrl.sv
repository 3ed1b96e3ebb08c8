// Test-mode control of prism-tap: it turns on at most one of the sense, detector and dummy
// paths to the test pin, as the tester selects with test_en and sel. Each input passes a
// two-flop synchroniser, and a selection is made only from a synchronised code that has held
// for two clocks, so the one-clock skew between separately synchronised bits never selects an
// intermediate code. The enable in use is cleared as soon as the synchronised code leaves it,
// which gives at least one clock of all off before the next selection is made.

module tap_ctrl (
  input  logic       clk,      // up to 50 MHz
  input  logic       rst_n,    // asynchronous reset, low active
  input  logic       test_en,  // enables the test path
  input  logic [1:0] sel,      // 0 collector-current sense, 1 detector, 2 dummy, 3 nothing
  output logic       en_sense,
  output logic       en_det,
  output logic       en_dm
);

  localparam logic [1:0] CODE_OFF = 2'd3;

  // reset: asserted at once, released on the clock
  logic rst_meta_n, rst_local_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_local_n, rst_meta_n} <= 2'b00;
    else        {rst_local_n, rst_meta_n} <= {rst_meta_n, 1'b1};

  // input synchronisers
  logic       test_en_meta, test_en_sync;
  logic [1:0] sel_meta, sel_sync;

  always_ff @(posedge clk or negedge rst_local_n)
    if (!rst_local_n) begin
      test_en_meta <= 1'b0;
      test_en_sync <= 1'b0;
      sel_meta     <= CODE_OFF;
      sel_sync     <= CODE_OFF;
    end else begin
      test_en_meta <= test_en;
      test_en_sync <= test_en_meta;
      sel_meta     <= sel;
      sel_sync     <= sel_meta;
    end

  // requested code, taken once it has held for two clocks
  logic [1:0] code, code_last;
  logic       settled;

  assign code    = test_en_sync ? sel_sync : CODE_OFF;
  assign settled = (code == code_last);

  always_ff @(posedge clk or negedge rst_local_n)
    if (!rst_local_n) code_last <= CODE_OFF;
    else              code_last <= code;

  // one-hot decode
  logic [2:0] wanted;

  always_comb
    case (code)
      2'd0:    wanted = 3'b001;
      2'd1:    wanted = 3'b010;
      2'd2:    wanted = 3'b100;
      default: wanted = 3'b000;
    endcase

  // break before make
  logic [2:0] enable;

  always_ff @(posedge clk or negedge rst_local_n)
    if (!rst_local_n)
      enable <= 3'b000;
    else if ((enable & ~wanted) != 3'b000)
      enable <= 3'b000;
    else if (settled)
      enable <= wanted;

  assign en_sense = enable[0];
  assign en_det   = enable[1];
  assign en_dm    = enable[2];

endmodule
