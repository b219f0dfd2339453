`timescale 1ps/1ps

module cam_model_tb;

  localparam int PERIOD = 8000;
  localparam int PRESENT = 500;
  localparam int KEY_LEAD = 100;
  localparam int SAMPLE_LEAD = 200;
  localparam int WORDS = 16;
  localparam int CALIBRATION_CYCLES = 64;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        search = 1'b0;
  logic        write = 1'b0;
  logic [15:0] key = '0;
  logic [15:0] wsel = '0;

  logic        rst, req, we, ready, cal_fail, rflag;
  logic [3:0]  code;
  logic [15:0] match;

  cam_ctrl control (
    .clk(clk), .rst_n(rst_n), .search(search), .write(write), .rflag(rflag),
    .rst(rst), .req(req), .we(we), .code(code), .ready(ready), .cal_fail(cal_fail)
  );

  cam_model core (
    .rst(rst), .req(req), .we(we), .key(key), .wsel(wsel), .code(code), .match(match), .rflag(rflag)
  );

  always #(PERIOD / 2) clk = ~clk;

  logic [15:0] stored [WORDS];
  integer      seed;
  int          searches;
  int          hit_share;
  int          wrong;
  int          hits;
  logic [3:0]  calibrated_code;
  logic        calibration_failed;
  longint      searches_before;
  longint      energized_before;
  real         energy_before;
  real         ml_energy_before;

  // flags of one search against the stored words
  task automatic check(input logic [15:0] value);
    for (int i = 0; i < WORDS; i++)
      if (match[i] !== (stored[i] == value)) wrong++;
    if (match !== 16'h0000) hits++;
  endtask

  // called in a cycle in which ready is high, PRESENT after its rising edge
  task automatic write_word(input int index, input logic [15:0] value);
    write = 1'b1;
    #(PERIOD - PRESENT - KEY_LEAD);
    key  = value;
    wsel = 16'h0001 << index;
    #(KEY_LEAD + PRESENT);
    write = 1'b0;
    stored[index] = value;
  endtask

  task automatic next_ready();
    int cycles = 0;
    #(PERIOD);
    while (ready !== 1'b1) begin
      cycles++;
      if (cycles > 4) $fatal(1, "cam_model_tb: ready stayed low after a write");
      #(PERIOD);
    end
  endtask

  initial begin : run
    int          cycles;
    logic [15:0] value;
    logic [15:0] previous;

    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("searches=%d", searches)) searches = 10000;
    if (!$value$plusargs("hits=%d", hit_share)) hit_share = 25;
    wrong = 0;
    hits  = 0;

    // reset and calibration
    #(3 * PERIOD + PRESENT);
    rst_n = 1'b1;
    cycles = 0;
    while (ready !== 1'b1) begin
      cycles++;
      if (cycles > CALIBRATION_CYCLES) $fatal(1, "cam_model_tb: calibration did not end in %0d cycles", cycles);
      #(PERIOD);
    end
    calibrated_code    = code;
    calibration_failed = cal_fail;
    $display("calibration_searches = %0d", core.searches);

    // sixteen random words
    for (int i = 0; i < WORDS; i++) begin
      write_word(i, $random(seed));
      next_ready();
    end

    // random searches, one a clock, a share of them exact hits of stored words
    searches_before  = core.searches;
    energized_before = core.energized_rows;
    energy_before    = core.energy_total;
    ml_energy_before = core.energy_ml;
    for (int n = 0; n <= searches; n++) begin
      if (n < searches) begin
        if (ready !== 1'b1) $fatal(1, "cam_model_tb: ready low before search %0d", n);
        search = 1'b1;
      end else begin
        search = 1'b0;
      end
      #(PERIOD - PRESENT - SAMPLE_LEAD);
      if (n > 0) check(previous);
      #(SAMPLE_LEAD - KEY_LEAD);
      if (n < searches) begin
        value = $random(seed);
        if ($unsigned($random(seed)) % 100 < hit_share) value = stored[$unsigned($random(seed)) % WORDS];
        key  = value;
        wsel = '0;
        previous = value;
      end
      #(KEY_LEAD + PRESENT);
    end
    search = 1'b0;

    $display("code = %0d", calibrated_code);
    $display("cal_fail = %0d", calibration_failed);
    $display("searches = %0d", core.searches - searches_before);
    $display("hits = %0d", hits);
    $display("latency_ps = %0.3f", core.last_latency);
    $display("energy_fj = %0.4f", (core.energy_total - energy_before) / (core.searches - searches_before));
    $display("ml_energy_fj = %0.4f", (core.energy_ml - ml_energy_before) / (core.searches - searches_before));
    $display("energized_rows = %0.5f", real'(core.energized_rows - energized_before) / (core.searches - searches_before));
    $display("wrong_flags = %0d", wrong);
    $display("misread_flags = %0d", core.misread_flags);
    $finish;
  end

endmodule
