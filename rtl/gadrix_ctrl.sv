// =================================================================================================
// gadrix_ctrl.sv: SPI registers and hit counters of both channels
// =================================================================================================

// Gray to binary, shared by both domains
function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
  gray_to_binary = gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3);
endfunction

// hit counter, clocked by its own HIT
// The register holds Gray code, so each HIT edge changes exactly one bit and the clk domain may
// sample it at any instant.
module gadrix_gray_counter (
  input  logic       hit,
  input  logic       rst_n,
  output logic [3:0] gray
);
  logic [3:0] binary_next;

  assign binary_next = gray_to_binary(gray) + 4'd1;

  always_ff @(posedge hit or negedge rst_n)
    if (!rst_n) gray <= 4'd0;
    else        gray <= binary_next ^ (binary_next >> 1);
endmodule

// one channel's count in the clk domain
module gadrix_channel_count #(
  parameter int WIDTH = 24
) (
  input  logic             clk,
  input  logic             rst_n,              // synchronised reset of the clk domain
  input  logic [3:0]       gray,               // from gadrix_gray_counter, asynchronous to clk
  input  logic             count_en,           // already synchronised into clk
  input  logic             capture,            // one clk cycle
  output logic [WIDTH-1:0] captured,
  output logic             captured_overflow
);
  logic [3:0]       gray_meta;
  logic [3:0]       gray_sync;
  logic [3:0]       binary;
  logic [3:0]       binary_last;
  logic [3:0]       difference;
  logic [WIDTH-1:0] count;
  logic             overflow;
  logic [WIDTH:0]   sum;
  logic [WIDTH-1:0] count_next;
  logic             overflow_next;

  // difference mod 16
  // Exact while fewer than 16 HIT edges fall between two clk edges.
  assign binary     = gray_to_binary(gray_sync);
  assign difference = binary - binary_last;

  // saturating sum
  // OVF means at least one hit was not counted: a full count without OVF is exact.
  assign sum           = {1'b0, count} + (count_en ? (WIDTH + 1)'(difference) : (WIDTH + 1)'(0));
  assign count_next    = sum[WIDTH] ? {WIDTH{1'b1}} : sum[WIDTH-1:0];
  assign overflow_next = overflow | sum[WIDTH];

  // synchroniser, count, capture and clear
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta         <= 4'd0;
      gray_sync         <= 4'd0;
      binary_last       <= 4'd0;
      count             <= '0;
      overflow          <= 1'b0;
      captured          <= '0;
      captured_overflow <= 1'b0;
    end else begin
      gray_meta   <= gray;
      gray_sync   <= gray_meta;
      binary_last <= binary;
      if (capture) begin
        captured          <= count_next;
        captured_overflow <= overflow_next;
        count             <= '0;
        overflow          <= 1'b0;
      end else begin
        count    <= count_next;
        overflow <= overflow_next;
      end
    end
endmodule

// SPI slave, mode 0, with the configuration registers
module gadrix_spi (
  input  logic        rst_n,
  input  logic        sclk,
  input  logic        csn,
  input  logic        mosi,
  output logic        miso,
  output logic [2:0]  ctrl,
  output logic [6:0]  code_a,
  output logic [4:0]  trim_a,
  output logic [6:0]  code_b,
  output logic [4:0]  trim_b,
  output logic        capture_toggle,
  input  logic        capture_taken,   // clk domain's copy of capture_toggle
  input  logic [23:0] count_a,
  input  logic [23:0] count_b,
  input  logic        overflow_a,
  input  logic        overflow_b
);
  logic         frame_rst_n;
  logic [2:0]   bit_index;
  logic [6:0]   shift_in;
  logic         command_done;
  logic         read;
  logic [6:0]   address;
  logic [7:0]   byte_in;
  logic         byte_end;
  logic         write_strobe;
  logic [7:0]   shift_out;
  logic [7:0]   read_data;
  logic [127:0] register_map;
  logic         pending;

  // frame state cleared while csn is high
  // sclk idles low between frames, so only csn can end one.
  assign frame_rst_n  = rst_n & ~csn;
  assign byte_in      = {shift_in, mosi};
  assign byte_end     = (bit_index == 3'd7);
  assign write_strobe = byte_end & command_done & ~read;
  // PENDING, sampled as it comes: a read of FLAGS at the instant the capture is taken may see either
  assign pending      = capture_toggle ^ capture_taken;

  // command, address and bit count
  always_ff @(posedge sclk or negedge frame_rst_n)
    if (!frame_rst_n) begin
      bit_index    <= 3'd0;
      shift_in     <= 7'd0;
      command_done <= 1'b0;
      read         <= 1'b0;
      address      <= 7'd0;
    end else begin
      bit_index <= bit_index + 3'd1;
      shift_in  <= byte_in[6:0];
      if (byte_end) begin
        if (!command_done) begin
          command_done <= 1'b1;
          read         <= byte_in[7];
          address      <= byte_in[6:0];
        end else begin
          address <= address + 7'd1;
        end
      end
    end

  // registers, written at the eighth rising edge
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      ctrl           <= 3'd0;
      code_a         <= 7'd127;
      trim_a         <= 5'd16;
      code_b         <= 7'd127;
      trim_b         <= 5'd16;
      capture_toggle <= 1'b0;
    end else if (write_strobe) begin
      case (address)
        7'h01: ctrl           <= byte_in[2:0];
        7'h02: code_a         <= byte_in[6:0];
        7'h03: trim_a         <= byte_in[4:0];
        7'h04: code_b         <= byte_in[6:0];
        7'h05: trim_b         <= byte_in[4:0];
        7'h06: capture_toggle <= ~capture_toggle;
        default: ;
      endcase
    end

  // register map, address 0x0F down to 0x00
  // The counts cross from clk unsynchronised: they hold still from four clk periods after the
  // capture frame until the next capture.
  assign register_map = {
    8'h00,                                     // 0x0F
    count_b[7:0],                              // 0x0E
    count_b[15:8],                             // 0x0D
    count_b[23:16],                            // 0x0C
    count_a[7:0],                              // 0x0B
    count_a[15:8],                             // 0x0A
    count_a[23:16],                            // 0x09
    {pending, 5'd0, overflow_b, overflow_a},   // 0x08 FLAGS
    8'h00,                                     // 0x07
    8'h00,                                     // 0x06 CAPTURE, write only
    {3'd0, trim_b},                            // 0x05
    {1'b0, code_b},                            // 0x04
    {3'd0, trim_a},                            // 0x03
    {1'b0, code_a},                            // 0x02
    {5'd0, ctrl},                              // 0x01 CTRL
    8'h47                                      // 0x00 ID
  };

  assign read_data = (address[6:4] == 3'd0) ? register_map[{address[3:0], 3'd0} +: 8] : 8'h00;

  // read data loaded at the byte boundary, shifted on falling edges
  always_ff @(negedge sclk or negedge frame_rst_n)
    if (!frame_rst_n)                                   shift_out <= 8'd0;
    else if (bit_index == 3'd0 && command_done && read) shift_out <= read_data;
    else                                                shift_out <= {shift_out[6:0], 1'b0};

  assign miso = shift_out[7] & ~csn;
endmodule

// the control logic
module gadrix_ctrl (
  input  logic       clk,      // system clock from the host core, 1 MHz nominal, rated to 10 MHz
  input  logic       rst_n,    // asynchronous, active low
  input  logic       sclk,     // SPI mode 0, rated to 10 MHz
  input  logic       csn,
  input  logic       mosi,
  output logic       miso,     // driven low while csn is high (no three-state: the IP has no pads)
  input  logic [1:0] hit,      // HIT of channel A (bit 0) and B (bit 1), from the down-shifters
  output logic [6:0] code_a,
  output logic [4:0] trim_a,
  output logic [6:0] code_b,
  output logic [4:0] trim_b,
  output logic [1:0] test_en,  // TEST_EN of A (bit 0) and B (bit 1)
  output logic       ready     // low in reset; high two clk cycles after rst_n rises (reset synchroniser)
);
  logic        reset_meta;
  logic        clk_rst_n;
  logic [2:0]  ctrl;
  logic        count_en_meta;
  logic        count_en;
  logic        capture_toggle;
  logic        capture_meta;
  logic        capture_sync;
  logic        capture_taken;
  logic        capture;
  logic [3:0]  gray_a;
  logic [3:0]  gray_b;
  logic [23:0] count_a;
  logic [23:0] count_b;
  logic        overflow_a;
  logic        overflow_b;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      clk_rst_n  <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      clk_rst_n  <= reset_meta;
    end

  assign ready   = clk_rst_n;
  assign test_en = ctrl[2:1];

  // COUNT_EN and capture request into clk
  // The capture request is a toggle, so it crosses as one bit however short the frame.
  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      count_en_meta <= 1'b0;
      count_en      <= 1'b0;
      capture_meta  <= 1'b0;
      capture_sync  <= 1'b0;
      capture_taken <= 1'b0;
    end else begin
      count_en_meta <= ctrl[0];
      count_en      <= count_en_meta;
      capture_meta  <= capture_toggle;
      capture_sync  <= capture_meta;
      capture_taken <= capture_sync;
    end

  assign capture = capture_sync ^ capture_taken;

  // SPI and registers
  gadrix_spi spi (
    .rst_n          (rst_n),
    .sclk           (sclk),
    .csn            (csn),
    .mosi           (mosi),
    .miso           (miso),
    .ctrl           (ctrl),
    .code_a         (code_a),
    .trim_a         (trim_a),
    .code_b         (code_b),
    .trim_b         (trim_b),
    .capture_toggle (capture_toggle),
    .capture_taken  (capture_taken),
    .count_a        (count_a),
    .count_b        (count_b),
    .overflow_a     (overflow_a),
    .overflow_b     (overflow_b)
  );

  // channel A
  gadrix_gray_counter hit_counter_a (.hit(hit[0]), .rst_n(rst_n), .gray(gray_a));

  gadrix_channel_count count_a_clk (
    .clk               (clk),
    .rst_n             (clk_rst_n),
    .gray              (gray_a),
    .count_en          (count_en),
    .capture           (capture),
    .captured          (count_a),
    .captured_overflow (overflow_a)
  );

  // channel B
  gadrix_gray_counter hit_counter_b (.hit(hit[1]), .rst_n(rst_n), .gray(gray_b));

  gadrix_channel_count count_b_clk (
    .clk               (clk),
    .rst_n             (clk_rst_n),
    .gray              (gray_b),
    .count_en          (count_en),
    .capture           (capture),
    .captured          (count_b),
    .captured_overflow (overflow_b)
  );
endmodule
