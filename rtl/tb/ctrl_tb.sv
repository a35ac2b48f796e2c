// =================================================================================================
// ctrl_tb.sv: self-checking bench of the control logic
// =================================================================================================
`timescale 1ns / 1ps

module ctrl_tb;

  localparam int MAX_HITS     = 262144;
  localparam int MAX_EDGES    = 8192;
  localparam int MAX_CAPTURES = 8192;
  localparam int SAT_WIDTH    = 6;
  localparam int SAT_FULL     = (1 << SAT_WIDTH) - 1;

  // device
  // inputs start unknown and reach their idle states after time 0, as at power-up
  logic       clk;
  logic       rst_n;
  logic       sclk;
  logic       csn;
  logic       mosi;
  logic [1:0] hit;
  wire        miso;
  wire  [6:0] code_a;
  wire  [4:0] trim_a;
  wire  [6:0] code_b;
  wire  [4:0] trim_b;
  wire  [1:0] test_en;
  wire        ready;

  gadrix_ctrl dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .sclk    (sclk),
    .csn     (csn),
    .mosi    (mosi),
    .miso    (miso),
    .hit     (hit),
    .code_a  (code_a),
    .trim_a  (trim_a),
    .code_b  (code_b),
    .trim_b  (trim_b),
    .test_en (test_en),
    .ready   (ready)
  );

  // saturation instance
  // The product's 24-bit count needs 2^24 hits (several minutes of simulation) to saturate, so the
  // same channel module runs here at 6 bits, fed by its own Gray counter.
  logic                 sat_hit     = 1'b0;
  logic                 sat_rst_n   = 1'b1;
  logic                 sat_en      = 1'b0;
  logic                 sat_capture = 1'b0;
  wire  [3:0]           sat_gray;
  wire  [SAT_WIDTH-1:0] sat_captured;
  wire                  sat_overflow;

  gadrix_gray_counter sat_counter (.hit(sat_hit), .rst_n(sat_rst_n), .gray(sat_gray));

  gadrix_channel_count #(.WIDTH(SAT_WIDTH)) sat_count (
    .clk               (clk),
    .rst_n             (sat_rst_n),
    .gray              (sat_gray),
    .count_en          (sat_en),
    .capture           (sat_capture),
    .captured          (sat_captured),
    .captured_overflow (sat_overflow)
  );

  // figures
  int failures          = 0;
  int reads             = 0;
  int hits_total        = 0;
  int captures_total    = 0;
  int ambiguous_total   = 0;
  int saturation_checks = 0;

  // clock
  real clk_period = 1000.0;
  always #(clk_period / 2.0) clk = ~clk;

  // fixed seeds
  // One stream each for SPI, the two HIT trains and the saturation instance, so that a change in
  // one process's draws leaves the others' sequences alone.
  localparam int SPI = 0;
  localparam int SAT = 3;
  integer seed_spi   = 20261;
  integer seed_hit_a = 7211;
  integer seed_hit_b = 90907;
  integer seed_sat   = 31337;

  function automatic logic [31:0] draw(input int stream);
    case (stream)
      0:       draw = $random(seed_spi);
      1:       draw = $random(seed_hit_a);
      2:       draw = $random(seed_hit_b);
      default: draw = $random(seed_sat);
    endcase
  endfunction

  function automatic real uniform(input int stream);
    uniform = draw(stream) / 4294967296.0;
  endfunction

  function automatic real log_uniform(input int stream, input real low, input real high);
    log_uniform = low * $exp($ln(high / low) * uniform(stream));
  endfunction

  function automatic int pick(input int stream, input int low, input int high);
    pick = low + draw(stream) % (high - low + 1);
  endfunction

  // register model
  logic [7:0] m_ctrl;
  logic [6:0] m_code_a;
  logic [4:0] m_trim_a;
  logic [6:0] m_code_b;
  logic [4:0] m_trim_b;

  // counting model: hit times, COUNT_EN edges, capture times
  real hit_time [0:2*MAX_HITS-1];
  int  hit_count [2];
  real en_time [0:MAX_EDGES-1];
  bit  en_value [0:MAX_EDGES-1];
  int  en_count;
  real capture_time [0:MAX_CAPTURES-1];
  int  capture_count;
  bit  capture_asked;
  real margin;

  // hits before a capture: certainly counted, possibly counted, and what was read
  int     pointer_certain [2];
  int     pointer_possible [2];
  int     cumulative_certain [2];
  int     cumulative_possible [2];
  int     previous_certain [2];
  int     previous_possible [2];
  longint captured_sum [2];
  int     known_count [2];

  // traffic state
  bit         quiet;
  bit         loose;
  bit         trains_stop;
  bit         capture_read_active;
  logic [7:0] tx [0:31];
  logic [7:0] rx [0:31];
  real        load_time [0:31];
  logic [7:0] seen [0:127];

  // failure report
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns (clk period %0.1f ns): %s", $realtime, clk_period, what);
  endtask

  // model reset
  task automatic model_reset();
    m_ctrl        = 8'h00;
    m_code_a      = 7'd127;
    m_trim_a      = 5'd16;
    m_code_b      = 7'd127;
    m_trim_b      = 5'd16;
    en_time[0]    = -1.0e30;
    en_value[0]   = 1'b0;
    en_count      = 1;
    capture_count = 0;
    capture_asked = 1'b0;
    margin        = 2.0 * clk_period;
    for (int ch = 0; ch < 2; ch++) begin
      hit_count[ch]           = 0;
      pointer_certain[ch]     = 0;
      pointer_possible[ch]    = 0;
      cumulative_certain[ch]  = 0;
      cumulative_possible[ch] = 0;
      previous_certain[ch]    = 0;
      previous_possible[ch]   = 0;
      captured_sum[ch]        = 0;
      known_count[ch]         = 0;
    end
  endtask

  // COUNT_EN at a time
  function automatic int en_index_at(input real t);
    int low;
    int high;
    int middle;
    low  = 0;
    high = en_count - 1;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (en_time[middle] <= t) low = middle;
      else                      high = middle - 1;
    end
    en_index_at = low;
  endfunction

  function automatic bit en_certain(input real t);
    int earlier;
    earlier     = en_index_at(t - margin);
    en_certain = en_value[earlier] && (en_index_at(t + margin) == earlier);
  endfunction

  function automatic bit en_possible(input real t);
    int earlier;
    earlier      = en_index_at(t - margin);
    en_possible = en_value[earlier] || (en_index_at(t + margin) != earlier);
  endfunction

  // hit record
  task automatic record_hit(input int ch);
    hits_total++;
    if (hit_count[ch] < MAX_HITS) begin
      hit_time[ch * MAX_HITS + hit_count[ch]] = $realtime;
      hit_count[ch]++;
    end else if (hit_count[ch] == MAX_HITS) begin
      fail($sformatf("channel %0d: more than %0d hits in one reset phase", ch, MAX_HITS));
      hit_count[ch]++;
    end
  endtask

  // one HIT pulse, held back while COUNT_EN changes
  task automatic hit_pulse(input int ch, input real width, input real low);
    wait (!quiet);
    hit[ch] = 1'b1;
    record_hit(ch);
    #(width);
    hit[ch] = 1'b0;
    #(low);
  endtask

  // model write at the eighth rising edge
  task automatic model_write(input logic [6:0] address, input logic [7:0] data);
    case (address)
      7'h01: begin
        if (data[0] != m_ctrl[0] && en_count < MAX_EDGES) begin
          en_time[en_count]  = $realtime;
          en_value[en_count] = data[0];
          en_count++;
        end
        m_ctrl = {5'd0, data[2:0]};
      end
      7'h02: m_code_a = data[6:0];
      7'h03: m_trim_a = data[4:0];
      7'h04: m_code_b = data[6:0];
      7'h05: m_trim_b = data[4:0];
      7'h06: begin
        if (capture_count < MAX_CAPTURES) begin
          capture_time[capture_count] = $realtime;
          capture_count++;
        end
        capture_asked = 1'b1;
      end
      default: ;
    endcase
  endtask

  // PENDING at a load time: 0, 1, or 2 for either
  function automatic int pending_expected(input real t);
    real asked;
    if (capture_count == 0) return 0;
    asked = capture_time[capture_count - 1];
    if (t < asked + 2.0 * clk_period - 0.01) return 1;
    if (t > asked + 3.0 * clk_period + 0.01) return 0;
    return 2;
  endfunction

  // register model read
  function automatic logic [7:0] expected_register(input logic [6:0] address);
    case (address)
      7'h00:   expected_register = 8'h47;
      7'h01:   expected_register = m_ctrl;
      7'h02:   expected_register = {1'b0, m_code_a};
      7'h03:   expected_register = {3'd0, m_trim_a};
      7'h04:   expected_register = {1'b0, m_code_b};
      7'h05:   expected_register = {3'd0, m_trim_b};
      7'h09:   expected_register = known_count[0][23:16];
      7'h0A:   expected_register = known_count[0][15:8];
      7'h0B:   expected_register = known_count[0][7:0];
      7'h0C:   expected_register = known_count[1][23:16];
      7'h0D:   expected_register = known_count[1][15:8];
      7'h0E:   expected_register = known_count[1][7:0];
      default: expected_register = 8'h00;
    endcase
  endfunction

  // SPI frame: n whole bytes from tx, then extra_bits of one more byte
  task automatic spi_frame(input int n, input int extra_bits);
    real        half;
    logic [6:0] address;
    bit         write_ctrl;
    bit         read_frame;

    half       = 500.0 / (1.0 + 9.0 * uniform(SPI));
    read_frame = tx[0][7];
    write_ctrl = 1'b0;
    for (int i = 1; i < n; i++)
      if (!read_frame && ((tx[0][6:0] + i - 1) & 7'h7F) == 7'h01) write_ctrl = 1'b1;

    // no hit within the margin of a COUNT_EN edge, unless loose
    if (write_ctrl && !loose) begin
      quiet = 1'b1;
      #(margin + 1.0);
    end

    csn = 1'b0;
    #(half * (1.0 + uniform(SPI)));
    address = tx[0][6:0];
    for (int i = 0; i < n + (extra_bits > 0); i++) begin
      for (int b = 7; b >= 0; b--) begin
        if (i == n && b < 8 - extra_bits) break;
        mosi = tx[i][b];
        #(half);
        sclk    = 1'b1;
        rx[i][b] = miso;
        if (b == 0 && i > 0) begin
          if (!read_frame) model_write(address, tx[i]);
          address = address + 7'd1;
        end
        #(half);
        sclk = 1'b0;
        if (b == 0) load_time[i + 1] = $realtime;
      end
    end
    #(half * (1.0 + uniform(SPI)));
    csn  = 1'b1;
    mosi = uniform(SPI) < 0.5;
    #(1.0);
    if (miso !== 1'b0) fail($sformatf("miso %b with csn high", miso));

    if (write_ctrl && !loose) begin
      #(margin + 1.0);
      quiet = 1'b0;
    end

    // csn gap
    #(log_uniform(SPI, 20.0, 3000.0));
  endtask

  // outputs against the model
  task automatic check_outputs();
    if (code_a !== m_code_a || trim_a !== m_trim_a || code_b !== m_code_b || trim_b !== m_trim_b ||
        test_en !== m_ctrl[2:1] || ready !== 1'b1)
      fail($sformatf("outputs code_a %0d trim_a %0d code_b %0d trim_b %0d test_en %b ready %b, expected %0d %0d %0d %0d %b 1",
                     code_a, trim_a, code_b, trim_b, test_en, ready,
                     m_code_a, m_trim_a, m_code_b, m_trim_b, m_ctrl[2:1]));
  endtask

  // every byte of a read frame
  task automatic check_read_frame(input int n);
    logic [6:0] address;
    logic [7:0] expected;
    logic [7:0] mask;
    int         pending;

    if (rx[0] !== 8'h00) fail($sformatf("miso during the command byte 0x%02h", rx[0]));
    address = tx[0][6:0];
    for (int i = 1; i < n; i++) begin
      reads++;
      mask = 8'hFF;
      if (address == 7'h08) begin
        // OVF stays 0: the product's count cannot saturate within this bench
        pending  = pending_expected(load_time[i]);
        expected = {pending == 1, 7'd0};
        if (pending == 2) mask = 8'h7F;
      end else begin
        expected = expected_register(address);
      end
      if (capture_read_active) seen[address] = rx[i];
      if (capture_read_active && address >= 7'h09 && address <= 7'h0E) mask = 8'h00;
      if (((rx[i] ^ expected) & mask) !== 8'h00)
        fail($sformatf("read 0x%02h got 0x%02h, expected 0x%02h (mask 0x%02h)", address, rx[i], expected, mask));
      address = address + 7'd1;
    end
  endtask

  task automatic check_write_frame(input int n);
    for (int i = 0; i < n; i++)
      if (rx[i] !== 8'h00) fail($sformatf("miso during write byte %0d: 0x%02h", i, rx[i]));
  endtask

  // one channel's capture against the hits before it
  task automatic check_capture(input int ch, input int value, input real asked);
    int low;
    int high;
    while (pointer_certain[ch] < hit_count[ch] &&
           hit_time[ch * MAX_HITS + pointer_certain[ch]] < asked - margin) begin
      if (en_certain(hit_time[ch * MAX_HITS + pointer_certain[ch]])) cumulative_certain[ch]++;
      pointer_certain[ch]++;
    end
    while (pointer_possible[ch] < hit_count[ch] &&
           hit_time[ch * MAX_HITS + pointer_possible[ch]] < asked + margin) begin
      if (en_possible(hit_time[ch * MAX_HITS + pointer_possible[ch]])) cumulative_possible[ch]++;
      pointer_possible[ch]++;
    end
    captured_sum[ch] += value;
    low  = cumulative_certain[ch] - previous_possible[ch];
    high = cumulative_possible[ch] - previous_certain[ch];
    if (value < low || value > high)
      fail($sformatf("channel %0d capture %0d read %0d, window %0d to %0d", ch, capture_count, value, low, high));
    if (captured_sum[ch] < cumulative_certain[ch] || captured_sum[ch] > cumulative_possible[ch])
      fail($sformatf("channel %0d sum of captures %0d, hits counted %0d to %0d", ch, captured_sum[ch],
                     cumulative_certain[ch], cumulative_possible[ch]));
    previous_certain[ch]  = cumulative_certain[ch];
    previous_possible[ch] = cumulative_possible[ch];
    known_count[ch]       = value;
  endtask

  // read frame of n - 1 bytes from an address
  task automatic read_frame(input logic [6:0] address, input int n);
    tx[0] = {1'b1, address};
    for (int i = 1; i < n; i++) tx[i] = draw(SPI);
    spi_frame(n, 0);
    check_read_frame(n);
    check_outputs();
  endtask

  // after a capture: optionally FLAGS at once, then the wait and the counts
  task automatic capture_read(input bit early);
    real asked;
    int  variant;
    asked = capture_time[capture_count - 1];
    capture_asked = 1'b0;
    if (early) read_frame(7'h08, 2);

    // at least four clk periods with csn high
    #(4.0 * clk_period + 0.01 + uniform(SPI) * 6.0 * clk_period);
    for (int a = 8; a <= 14; a++) seen[a] = 8'hxx;
    capture_read_active = 1'b1;
    variant = pick(SPI, 0, 3);
    case (variant)
      0: read_frame(7'h08, 8);
      1: read_frame(7'h06, 11);
      2: begin
        read_frame(7'h08, 2);
        read_frame(7'h09, 4);
        read_frame(7'h0C, 4);
      end
      default: begin
        read_frame(7'h0C, 4);
        read_frame(7'h08, 2);
        read_frame(7'h09, 4);
      end
    endcase
    capture_read_active = 1'b0;
    if (seen[8] !== 8'h00) fail($sformatf("FLAGS 0x%02h after the capture wait", seen[8]));
    check_capture(0, {seen[9],  seen[10], seen[11]}, asked);
    check_capture(1, {seen[12], seen[13], seen[14]}, asked);
    captures_total++;
  endtask

  // capture frame, with more bytes around it at times
  task automatic capture_frame(input bit early);
    int n;
    n = 2;
    if (uniform(SPI) < 0.2) begin
      tx[0] = 8'h05;
      tx[1] = {3'd0, m_trim_b};
      n     = 3;
    end else begin
      tx[0] = 8'h06;
    end
    tx[n - 1] = draw(SPI);
    spi_frame(n, 0);
    check_write_frame(n);
    check_outputs();
    capture_read(early);
  endtask

  // COUNT_EN write, TEST_EN bits random
  task automatic set_count_en(input bit value);
    tx[0] = 8'h01;
    tx[1] = {5'd0, draw(SPI) % 4 == 0 ? 2'b11 : 2'b00, value};
    spi_frame(2, 0);
    check_write_frame(2);
    check_outputs();
  endtask

  // random frame
  task automatic random_frame();
    int         n;
    int         extra;
    bit         read;
    logic [6:0] address;
    read    = uniform(SPI) < 0.5;
    address = uniform(SPI) < 0.85 ? pick(SPI, 0, 15) : pick(SPI, 0, 127);
    n       = 1 + (uniform(SPI) < 0.1 ? pick(SPI, 9, 16) : pick(SPI, 1, 4));
    extra   = (!read && uniform(SPI) < 0.1) ? pick(SPI, 1, 7) : 0;
    tx[0]   = {read, address};
    for (int i = 1; i <= n; i++) tx[i] = draw(SPI);
    spi_frame(n, extra);
    if (read) check_read_frame(n);
    else      check_write_frame(n);
    check_outputs();
    if (capture_asked) capture_read(uniform(SPI) < 0.3);
  endtask

  // hit train of fixed width and low time
  task automatic fixed_train(input int ch, input int n, input real width, input real low);
    for (int i = 0; i < n; i++) hit_pulse(ch, width, low);
  endtask

  // random hit trains until stopped
  task automatic random_trains(input int ch);
    int  n;
    bit  fast;
    real width_max;
    real low_max;
    while (!trains_stop) begin
      n         = pick(1 + ch, 1, 24);
      fast      = uniform(1 + ch) < 0.2;
      width_max = fast ? 150.0 : 10000.0;
      low_max   = fast ? 150.0 : 10000.0;
      for (int i = 0; i < n; i++)
        hit_pulse(ch, log_uniform(1 + ch, 100.0, width_max), log_uniform(1 + ch, 100.0, low_max));
      if (uniform(1 + ch) < 0.7) #(uniform(1 + ch) * 30000.0);
    end
  endtask

  // reset with a new clk period, and ready
  task automatic reset_phase(input real period);
    #(1000.0);
    rst_n = 1'b0;
    #(3000.0);
    clk_period = period;
    #(3000.0);
    if (ready !== 1'b0) fail($sformatf("ready %b in reset", ready));
    model_reset();
    @(posedge clk);
    #(period / 2.0);
    rst_n = 1'b1;
    @(posedge clk);
    #(period / 4.0);
    if (ready !== 1'b0) fail($sformatf("ready %b one clk edge after reset", ready));
    @(posedge clk);
    #(period / 4.0);
    if (ready !== 1'b1) fail($sformatf("ready %b two clk edges after reset", ready));
    check_outputs();
    read_frame(7'h00, 17);
  endtask

  // first HIT edge at every phase against clk
  task automatic phase_sweep(input int steps, input bit random_phase);
    real widths [0:9];
    real lows   [0:6];
    real phase;
    widths = '{100.0, 130.0, 200.0, 280.0, 450.0, 620.0, 1000.0, 1500.0, 3000.0, 10000.0};
    lows   = '{100.0, 120.0, 250.0, 600.0, 1000.0, 2500.0, 7000.0};
    for (int i = 0; i < steps; i++) begin
      phase = random_phase ? uniform(1) * clk_period : i * clk_period / steps;
      @(posedge clk);
      #(phase);
      fork
        fixed_train(0, 4, widths[i % 10], lows[i % 7]);
        begin
          #(clk_period * (0.5 + 0.37 * (i % 3)));
          fixed_train(1, 4, widths[(i + 5) % 10], lows[(i + 2) % 7]);
        end
        begin
          #(uniform(SPI) * 4.0 * (widths[i % 10] + lows[i % 7]));
          capture_frame(uniform(SPI) < 0.3);
        end
      join
    end
  endtask

  // random traffic while hits arrive
  task automatic random_segment(input int actions);
    real chance;
    trains_stop = 1'b0;
    fork
      random_trains(0);
      random_trains(1);
      begin
        for (int k = 0; k < actions; k++) begin
          chance = uniform(SPI);
          if      (chance < 0.45) random_frame();
          else if (chance < 0.70) capture_frame(uniform(SPI) < 0.3);
          else if (chance < 0.85) set_count_en(uniform(SPI) < 0.75);
          else                    read_frame(pick(SPI, 0, 127), pick(SPI, 2, 17));
          if (uniform(SPI) < 0.5) #(uniform(SPI) * 20.0 * clk_period);
        end
        trains_stop = 1'b1;
      end
    join
  endtask

  // last capture with no hit near it: the sum of captures is exact
  task automatic final_capture();
    int certain;
    int possible;
    #(5.0 * clk_period);
    capture_frame(1'b0);
    for (int ch = 0; ch < 2; ch++) begin
      certain  = 0;
      possible = 0;
      for (int i = 0; i < hit_count[ch] && i < MAX_HITS; i++) begin
        certain  += en_certain(hit_time[ch * MAX_HITS + i]);
        possible += en_possible(hit_time[ch * MAX_HITS + i]);
      end
      ambiguous_total += possible - certain;
      if (captured_sum[ch] < certain || captured_sum[ch] > possible)
        fail($sformatf("channel %0d: sum of captures %0d, hits while COUNT_EN was set %0d to %0d",
                       ch, captured_sum[ch], certain, possible));
      $display("clk period %0.1f ns, channel %0d: %0d hits, %0d to %0d while COUNT_EN was set, %0d captured",
               clk_period, ch, hit_count[ch], certain, possible, captured_sum[ch]);
    end
  endtask

  // saturation: n hits at a fast rate, then a capture
  task automatic saturation_case(input int n, input real period);
    int expected;
    sat_en = 1'b1;
    for (int i = 0; i < n; i++) begin
      sat_hit = 1'b1;
      #(period / 2.0);
      sat_hit = 1'b0;
      #(period / 2.0);
    end
    #(4.0 * clk_period);
    @(posedge clk);
    #(clk_period / 4.0);
    sat_capture = 1'b1;
    @(posedge clk);
    #(clk_period / 4.0);
    sat_capture = 1'b0;
    expected = n > SAT_FULL ? SAT_FULL : n;
    saturation_checks++;
    if (sat_captured !== expected || sat_overflow !== (n > SAT_FULL))
      fail($sformatf("%0d-bit count after %0d hits at %0.1f ns: %0d overflow %b, expected %0d overflow %b",
                     SAT_WIDTH, n, period, sat_captured, sat_overflow, expected, n > SAT_FULL));
  endtask

  // saturation and the counter's rate limit
  task automatic saturation_sequence();
    int  cases [0:11];
    real period;
    cases = '{0, 1, 40, SAT_FULL - 1, SAT_FULL, SAT_FULL + 1, 3, SAT_FULL + 2, 200, 10, 2 * SAT_FULL, SAT_FULL};
    sat_rst_n = 1'b0;
    #(clk_period);
    sat_rst_n = 1'b1;
    for (int i = 0; i < 12; i++) begin
      // 15 rising edges per clk period at most; 16 would alias
      period = clk_period / 14.0 + uniform(SAT) * 200.0;
      saturation_case(cases[i], period);
    end
  endtask

  // run
  initial begin
    quiet               = 1'b0;
    loose               = 1'b0;
    trains_stop         = 1'b0;
    capture_read_active = 1'b0;
    #(1.0);
    clk  = 1'b0;
    sclk = 1'b0;
    csn  = 1'b1;
    mosi = 1'b0;
    hit  = 2'b00;

    for (int run = 0; run < 2; run++) begin
      reset_phase(run == 0 ? 1000.0 : 100.0);
      saturation_sequence();
      set_count_en(1'b1);
      phase_sweep(40, 1'b0);
      phase_sweep(20, 1'b1);
      random_segment(run == 0 ? 2400 : 1000);
      loose = 1'b1;
      random_segment(run == 0 ? 60 : 30);
      loose = 1'b0;
      random_segment(run == 0 ? 60 : 30);
      final_capture();
    end

    $display("ctrl_failures = %0d", failures);
    $display("ctrl_reads = %0d", reads);
    $display("ctrl_hits = %0d", hits_total);
    $display("ctrl_captures = %0d", captures_total);
    $display("ctrl_hits_ambiguous = %0d", ambiguous_total);
    $display("ctrl_saturation_checks = %0d", saturation_checks);
    $finish;
  end

endmodule
