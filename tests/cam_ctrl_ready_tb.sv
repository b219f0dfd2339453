`timescale 1ps/1ps

module cam_ctrl_ready_tb;

  localparam int PERIOD = 8000;
  localparam int PRESENT = 500;
  localparam int CHECK = PERIOD - 100;
  localparam int FIXED_REQUESTS = 52;
  localparam int RANDOM_CYCLES = 400;
  localparam int CALIBRATION_LIMIT = 40;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       search = 1'b0;
  logic       write = 1'b0;
  logic       rflag = 1'b0;
  logic       rst;
  logic       req;
  logic       we;
  logic [3:0] code;
  logic       ready;
  logic       cal_fail;

  cam_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // replica, too early below the boundary code
  int boundary = 16;

  // the flag is cleared by the discharge and set at the strobe, which reads the code that the
  // logic moved at the same edge as the request
  always @(posedge req) begin
    #200 rflag = 1'b0;
    #1800 rflag = code < boundary;
  end

  // launches seen in each cycle
  int req_rises = 0;
  int we_rises = 0;
  int total_req = 0;

  always @(posedge req) begin
    req_rises++;
    total_req++;
  end
  always @(posedge we) we_rises++;

  int seed = 1;
  int errors = 0;
  int checks = 0;
  int searches_presented = 0;
  int searches_run = 0;
  int writes_presented = 0;
  int writes_run = 0;
  int refused = 0;

  // the presentation of the previous cycle, judged in this one
  logic last_search = 1'b0;
  logic last_write = 1'b0;
  logic last_ready = 1'b0;
  logic last_armed = 1'b0;
  logic armed = 1'b0;
  logic hold_reset = 1'b1;
  int   requests = 0;

  typedef enum {IDLE, FIXED, RANDOM, WRITE, SEARCH} mode_t;

  task automatic fail(input string text);
    errors++;
    $display("error at %0t ps: %s", $time, text);
  endtask

  task automatic expect_code();
    int fastest_miss;
    int expected;
    fastest_miss = boundary < 1 ? 1 : boundary;
    expected = fastest_miss + 2 > 15 ? 15 : fastest_miss + 2;
    checks++;
    if (code !== expected[3:0] || cal_fail !== (boundary >= 16))
      fail($sformatf("boundary %0d calibrated to code %0d, cal_fail %b", boundary, code, cal_fail));
  endtask

  // One clock. The user looks at ready PRESENT after the rising edge and presents, then what ran in
  // this cycle is judged against what was presented in the one before. Reset and calibration are not
  // judged, since their searches run whatever the user presents.
  task automatic cycle(input mode_t mode);
    logic present_search;
    logic present_write;
    int   pick;

    @(posedge clk);
    #(PRESENT);
    // a reset aborts whatever was launched at this edge
    rst_n = ~hold_reset;
    if (hold_reset) begin
      armed = 1'b0;
      last_armed = 1'b0;
    end
    #1;
    if (ready !== 1'b0 && ready !== 1'b1) fail("ready unknown");
    if (!rst_n && ready !== 1'b0) fail("ready high during reset");
    if (ready === 1'b1 && !armed) begin
      armed = 1'b1;
      expect_code();
    end

    // the user
    present_search = 1'b0;
    present_write = 1'b0;
    pick = $unsigned($random(seed)) % 8;
    case (mode)
      FIXED:
        if (ready === 1'b1) begin
          present_search = requests % 4 != 3;
          present_write = requests % 4 == 3;
          requests++;
        end
      RANDOM:
        if (ready === 1'b1) begin
          present_search = pick >= 2 && pick < 6;
          present_write = pick >= 6;
        end else if (armed) begin
          present_search = pick < 2;
          present_write = pick == 2;
        end
      WRITE: present_write = ready === 1'b1;
      SEARCH: present_search = 1'b1;
      default: ;
    endcase
    search = present_search;
    write = present_write;
    if (armed && ready !== 1'b1 && (present_search || present_write)) refused++;

    #(CHECK - PRESENT - 1);
    if (last_armed) begin
      checks++;
      searches_presented += last_ready & last_search;
      writes_presented += last_ready & last_write;
      if (last_ready && last_search) begin
        if (req_rises != 1 || we_rises != 0)
          fail($sformatf("search presented with ready high: %0d req, %0d we", req_rises, we_rises));
        else
          searches_run++;
      end else if (last_ready && last_write) begin
        if (we_rises != 1 || req_rises != 0)
          fail($sformatf("write presented with ready high: %0d req, %0d we", req_rises, we_rises));
        else
          writes_run++;
      end else if (req_rises != 0 || we_rises != 0) begin
        fail($sformatf("%0d req, %0d we with nothing accepted (search %b, write %b, ready %b)",
                       req_rises, we_rises, last_search, last_write, last_ready));
      end
    end
    if (!rst_n && (req_rises != 0 || we_rises != 0)) fail("launch during reset");
    req_rises = 0;
    we_rises = 0;
    last_search = present_search;
    last_write = present_write;
    last_ready = ready;
    last_armed = armed;
  endtask

  // two clocks of reset with a search presented, then clocks until ready rises
  task automatic recalibrate(input int new_boundary);
    int first;
    boundary = new_boundary;
    hold_reset = 1'b1;
    repeat (2) cycle(SEARCH);
    hold_reset = 1'b0;
    first = total_req;
    for (int k = 0; k < CALIBRATION_LIMIT && !armed; k++) cycle(IDLE);

    // 8 to 16 replica searches and the spare one at the last edge
    checks++;
    if (!armed) fail("ready never rose after reset");
    else if (total_req - first < 9 || total_req - first > 17)
      fail($sformatf("%0d searches before ready", total_req - first));
  endtask

  initial begin
    rst_n = 1'b0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    $display("ready bench, seed %0d", seed);

    // a write every fourth request, presented whenever ready is high
    recalibrate(5);
    while (requests < FIXED_REQUESTS) cycle(FIXED);
    cycle(IDLE);

    // seeded mix, with presentations while ready is low that must not run
    recalibrate(1 + $unsigned($random(seed)) % 12);
    repeat (RANDOM_CYCLES) cycle(RANDOM);

    // a reset in the first clock of a write, then a replica too early at every code
    cycle(IDLE);
    cycle(WRITE);
    recalibrate(16);
    repeat (8) cycle(RANDOM);
    cycle(IDLE);

    $display("searches presented %0d, run %0d", searches_presented, searches_run);
    $display("writes presented %0d, run %0d", writes_presented, writes_run);
    $display("presented with ready low %0d", refused);
    if (searches_run != searches_presented || writes_run != writes_presented)
      fail("a request presented with ready high did not run");
    $display("ready bench done: %0d checks, %0d errors", checks, errors);
    $finish;
  end

  initial begin
    #(PERIOD * 2000);
    $display("ready bench: cycle limit reached");
    $fatal(1);
  end

endmodule
