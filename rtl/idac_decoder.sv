`timescale 1ns / 1ps

// The decoder registers CODE and switches unit u to OUT when its rank is below CODE[7:4], while
// CODE[3:0] drives the binary bits directly. The ranks sit in a 72-bit shift register that is
// clocked through a clock gate only while LOAD is high and for the one edge after it falls, and
// when LOAD falls an order that does not hold ranks 0 to 14 exactly once in the last 72-bit frame
// is replaced by the reset order. RST_N clears every flop at once, and its release passes
// through two flops on CLK, so the third rising edge after RST_N rises is the first that the
// decoder acts on.
module idac_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    input  logic        test_en,
    input  logic        load,
    input  logic        sdi,
    output logic        sdo,
    output logic        order_ok,
    output logic [17:0] unary,
    output logic [3:0]  bin,
    output logic [21:0] tsel
);

  localparam int UNITS = 18;
  localparam int BRANCHES = UNITS + 4;
  localparam int FRAME = 4 * UNITS;

  // ranks 0 to 14 in units 0 to 14, rank 15 parks units 15 to 17
  localparam logic [FRAME-1:0] RESET_ORDER = {
      4'd15, 4'd15, 4'd15, 4'd14, 4'd13, 4'd12, 4'd11, 4'd10, 4'd9,
      4'd8,  4'd7,  4'd6,  4'd5,  4'd4,  4'd3,  4'd2,  4'd1,  4'd0
  };

  logic [7:0]       code_q;
  logic             test_en_q;
  logic [FRAME-1:0] rank;
  logic             load_q;
  logic [6:0]       count;
  logic [14:0]      seen;
  logic             repeated;
  logic [1:0]       reset_sync;
  logic             reset_n;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // input register
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code_q    <= '0;
      test_en_q <= 1'b0;
    end else begin
      code_q    <= code;
      test_en_q <= test_en;
    end

  // The check restarts every 72 bits, so each row of a chain judges the frame that stays in it,
  // and a load that is not a whole number of frames fails.
  wire [3:0]  arriving = {rank[2:0], sdi};
  wire [14:0] arriving_hot = 15'd1 << arriving;
  wire        rank_done = count[1:0] == 2'd3;
  wire        frame_start = count[6:2] == 5'd0;
  wire [14:0] seen_before = frame_start ? 15'd0 : seen;
  wire        repeated_before = !frame_start && repeated;
  wire        order_valid = count == 7'd0 && &seen && !repeated;

  // clock gates
  wire control_enable = load | load_q;
  wire rank_enable = load | (load_q & !order_valid);
  logic control_clk;
  logic rank_clk;

`ifdef SYNTHESIS
  // The kit's gate is marked dont_use, so it is placed here by name.
  sg13g2_lgcp_1 control_gate (.CLK(clk), .GATE(control_enable), .GCLK(control_clk));
  sg13g2_lgcp_1 rank_gate (.CLK(clk), .GATE(rank_enable), .GCLK(rank_clk));
`else
  logic control_open;
  logic rank_open;

  always_latch
    if (!clk) begin
      control_open <= control_enable;
      rank_open    <= rank_enable;
    end

  assign control_clk = clk & control_open;
  assign rank_clk = clk & rank_open;
`endif

  // load control and order check
  always_ff @(posedge control_clk or negedge reset_n)
    if (!reset_n) begin
      load_q   <= 1'b0;
      order_ok <= 1'b0;
      count    <= '0;
      seen     <= '0;
      repeated <= 1'b0;
    end else if (load) begin
      load_q <= 1'b1;
      count  <= count == 7'(FRAME - 1) ? 7'd0 : count + 7'd1;
      if (rank_done) begin
        seen     <= seen_before | arriving_hot;
        repeated <= repeated_before || |(seen_before & arriving_hot);
      end
    end else begin
      load_q   <= 1'b0;
      order_ok <= order_valid;
      count    <= '0;
    end

  // Past the fall of LOAD this register is clocked only for an order that failed the check.
  always_ff @(posedge rank_clk or negedge reset_n)
    if (!reset_n) rank <= RESET_ORDER;
    else if (load) rank <= {rank[FRAME-2:0], sdi};
    else rank <= RESET_ORDER;

  assign sdo = rank[FRAME-1];

  // steering
  wire steer = !test_en_q && !load_q;

  for (genvar unit = 0; unit < UNITS; unit++) begin : unit_line
    assign unary[unit] = steer && rank[4*unit +: 4] < code_q[7:4];
  end

  assign bin = steer ? code_q[3:0] : 4'd0;

  // test select
  for (genvar branch = 0; branch < BRANCHES; branch++) begin : test_line
    assign tsel[branch] = test_en_q && code_q[4:0] == 5'(branch);
  end

endmodule
