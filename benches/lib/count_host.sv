// ==================================================================================================
// count_host.sv: SPI host and gadrix_ctrl for the counting bench
// ==================================================================================================
// Icarus's precision is d_cosim's tick: ngspice may reject a time step after Icarus has run ahead
// of it, and the shim takes that back silently only within one tick. The bench's largest step
// (10 ns) keeps every rejected step within one.
`timescale 10ns / 10ns

module count_host #(
  parameter int CODE  = 7,
  parameter int TRIM  = 16,
  parameter int FIRST = 1350, // first poll, 10 ns units: 0.5 us before the first hit
  parameter int POLLS = 6,    // one poll a hit, 10 us apart
  parameter int LAST  = 6860  // capture, 10 ns units: after the last HIT and the last poll
) (
  input  logic [0:0]  pins,   // hit_a, from the down-shifter
  output logic [13:0] drive   // code_a trim_a test_en_a ready, to the up-shifters
);

  // the host's clocks: clk at 1 MHz from 0.5 us, sclk at 5 MHz within frames
  localparam int HALF_CLK  = 50;   // 10 ns units
  localparam int HALF_SCLK = 10;

  logic clk = 1'b0;
  initial begin
    #HALF_CLK;
    forever begin
      clk = 1'b1;
      #HALF_CLK;
      clk = 1'b0;
      #HALF_CLK;
    end
  end

  // the IP
  // The host's pins start unknown and are driven at time zero, so that the asynchronous resets
  // see a falling edge (a value given in the declaration makes none).
  logic       rst_n, sclk, csn, mosi;
  logic       miso;
  logic [6:0] code_a, code_b;
  logic [4:0] trim_a, trim_b;
  logic [1:0] test_en;
  logic       ready;

  gadrix_ctrl ctrl (
    .clk     (clk),
    .rst_n   (rst_n),
    .sclk    (sclk),
    .csn     (csn),
    .mosi    (mosi),
    .miso    (miso),
    .hit     ({1'b0, pins[0]}),
    .code_a  (code_a),
    .trim_a  (trim_a),
    .code_b  (code_b),
    .trim_b  (trim_b),
    .test_en (test_en),
    .ready   (ready)
  );

  assign drive = {code_a, trim_a, test_en[0], ready};

  // waits
  task automatic wait_until(input int at);
    if ($time < at) #(at - $time);
  endtask

  task automatic wait_periods(input int n);
    repeat (n) @(posedge clk);
  endtask

  // one SPI frame of n bytes, mode 0, MSB first; the bytes read back land in rx
  logic [7:0] rx [0:4];

  task automatic frame(input int n, input logic [7:0] b0, b1 = 8'h00, b2 = 8'h00,
                       b3 = 8'h00, b4 = 8'h00);
    logic [7:0] tx [0:4];
    tx = '{b0, b1, b2, b3, b4};
    #HALF_SCLK;
    csn = 1'b0;
    for (int i = 0; i < n; i++) begin
      for (int bit_index = 7; bit_index >= 0; bit_index--) begin
        mosi = tx[i][bit_index];
        #HALF_SCLK;
        sclk = 1'b1;
        rx[i][bit_index] = miso;
        #HALF_SCLK;
        sclk = 1'b0;
      end
    end
    #HALF_SCLK;
    csn  = 1'b1;
    mosi = 1'b0;
  endtask

  // sequence
  int          spi_errors = 0;
  logic [23:0] count;
  logic [7:0]  flags;

  initial begin
    rst_n = 1'b0;
    sclk  = 1'b0;
    csn   = 1'b1;
    mosi  = 1'b0;
    wait_until(100);
    rst_n = 1'b1;
    wait_until(200);

    // counting on, threshold and trim
    frame(4, 8'h01, 8'h01, 8'(CODE), 8'(TRIM));

    // the code read back around each hit, from just before it until its HIT has ended
    for (int poll = 0; poll < POLLS; poll++) begin
      wait_until(FIRST + 1000 * poll);
      frame(3, 8'h82, 8'h00, 8'h00);
      if (rx[1] != 8'(CODE) || rx[2] != 8'(TRIM)) spi_errors++;
    end

    // capture, wait five clk periods after it (four are needed), read flags and count A
    wait_until(LAST);
    frame(2, 8'h06, 8'h00);
    wait_periods(5);
    frame(5, 8'h88, 8'h00, 8'h00, 8'h00, 8'h00);
    flags = rx[1];
    count = {rx[2], rx[3], rx[4]};

    $display("\ncount_read = %0d", count);
    $display("count_flags = %0d", flags);
    $display("spi_errors = %0d", spi_errors);
    $display("count_done_us = %0d", $time / 100);
  end

endmodule
