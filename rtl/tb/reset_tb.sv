// =================================================================================================
// reset_tb.sv: outputs known and safe in reset, every idle input
// =================================================================================================
`timescale 1ns / 1ps

module reset_tb;

  // copies 0 to 63 hold clk, sclk, csn, mosi and both HIT bits at the bits of their index; copy 64
  // leaves every input unknown
  localparam int COPIES = 65;
  localparam int STATES = 64;
  localparam int BITS   = 28;

  // miso, code_a, trim_a, code_b, trim_b, test_en, ready
  localparam logic [BITS-1:0] RESET_VALUE = {1'b0, 7'd127, 5'd16, 7'd127, 5'd16, 2'b00, 1'b0};
  localparam logic [BITS-1:0] READY_BIT   = 28'd1;

  logic                rst_n;
  logic [COPIES-1:0]   clk;
  logic [COPIES-1:0]   sclk;
  logic [COPIES-1:0]   csn;
  logic [COPIES-1:0]   mosi;
  logic [COPIES-1:0]   hit_a;
  logic [COPIES-1:0]   hit_b;
  wire  [BITS-1:0]     outputs [0:COPIES-1];

  int unknown_bits = 0;
  int value_errors = 0;

  for (genvar i = 0; i < COPIES; i++) begin : copy
    wire       miso;
    wire [6:0] code_a;
    wire [4:0] trim_a;
    wire [6:0] code_b;
    wire [4:0] trim_b;
    wire [1:0] test_en;
    wire       ready;

    gadrix_ctrl dut (
      .clk     (clk[i]),
      .rst_n   (rst_n),
      .sclk    (sclk[i]),
      .csn     (csn[i]),
      .mosi    (mosi[i]),
      .miso    (miso),
      .hit     ({hit_b[i], hit_a[i]}),
      .code_a  (code_a),
      .trim_a  (trim_a),
      .code_b  (code_b),
      .trim_b  (trim_b),
      .test_en (test_en),
      .ready   (ready)
    );

    assign outputs[i] = {miso, code_a, trim_a, code_b, trim_b, test_en, ready};
  end

  // one copy against its expected outputs
  task automatic check(input int i, input logic [BITS-1:0] expected, input string when);
    int unknown;
    unknown = 0;
    for (int b = 0; b < BITS; b++)
      if (outputs[i][b] === 1'bx || outputs[i][b] === 1'bz) unknown++;
    unknown_bits += unknown;
    if (unknown > 0)
      $display("FAIL %s, copy %0d (clk sclk csn mosi hit %b%b%b%b%b%b): %0d unknown bits, outputs %b",
               when, i, clk[i], sclk[i], csn[i], mosi[i], hit_b[i], hit_a[i], unknown, outputs[i]);
    if (outputs[i] !== expected) begin
      value_errors++;
      $display("FAIL %s, copy %0d: outputs %b, expected %b", when, i, outputs[i], expected);
    end
  endtask

  initial begin
    // everything unknown, then the idle states
    #(10.0);
    for (int i = 0; i < STATES; i++) {hit_b[i], hit_a[i], mosi[i], csn[i], sclk[i], clk[i]} = i[5:0];

    // in reset
    #(10.0);
    rst_n = 1'b0;
    #(10.0);
    for (int i = 0; i < COPIES; i++) check(i, RESET_VALUE, "in reset");

    // reset released, no clk edge yet
    #(10.0);
    rst_n = 1'b1;
    #(10.0);
    for (int i = 0; i < STATES; i++) check(i, RESET_VALUE, "after reset, before clk");

    // ready after the second rising clk edge
    for (int edge_count = 1; edge_count <= 2; edge_count++) begin
      for (int i = 0; i < STATES; i++) if (clk[i]) clk[i] = 1'b0;
      #(250.0);
      for (int i = 0; i < STATES; i++) clk[i] = 1'b1;
      #(250.0);
      for (int i = 0; i < STATES; i++)
        check(i, edge_count == 2 ? RESET_VALUE | READY_BIT : RESET_VALUE,
              edge_count == 2 ? "two clk edges after reset" : "one clk edge after reset");
    end

    $display("reset_unknown_bits = %0d", unknown_bits);
    $display("reset_value_errors = %0d", value_errors);
    $finish;
  end

endmodule
