`timescale 1ps/1ps

module logic_tb;

  localparam int PERIOD = 8000;
  localparam int PRESENT = 500;
  localparam int CHECK = PERIOD - 100;
  localparam int BUFFER = 100;
  localparam int WORDS = 16;
  localparam int CALIBRATION_LIMIT = 40;
  localparam int CLOCK_LIMIT = 20000;
  localparam int REPORTS = 20;
  localparam int NEVER = 16;

  typedef enum {IDLE, SEARCH, WRITE, BOTH} operation_t;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        search = 1'b0;
  logic        write = 1'b0;
  wire         rflag;
  logic        rst;
  logic        req;
  logic        we;
  logic [3:0]  code;
  logic        ready;
  logic        cal_fail;

  logic [15:0] key = '0;
  logic [15:0] wsel = '0;
  logic [15:0] match;
  logic        core_req;
  logic        core_we;
  logic        model_rflag;

  logic        forced = 1'b0;
  logic [3:0]  split_code = 4'd0;
  int          split_flips = 0;

  always #(PERIOD / 2) clk = ~clk;

  cam_ctrl control (.clk, .rst_n, .search, .write, .rflag, .rst, .req, .we, .code, .ready, .cal_fail);

  // req and we reach the model a buffer delay after cam_ctrl drives them, as through the kit
  // buffers in front of the core
  assign #(BUFFER) core_req = req;
  assign #(BUFFER) core_we = we;

  cam_model core (.rst, .req(core_req), .we(core_we), .key, .wsel, .code, .match, .rflag(model_rflag));

  replica_split replica (.req(core_req), .code, .split_code, .flips(split_flips), .flag_in(model_rflag),
                         .flag_out(rflag));

  // run settings
  string case_name;
  int    seed;
  int    boundary;
  int    failures = 0;
  int    unknown_outputs = 0;
  int    unknown_reports = 0;

  task automatic fail(input string text);
    failures++;
    if (failures <= REPORTS) $display("error at %0t ps: %s", $time, text);
  endtask

  function automatic int pick(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  function automatic int calibrated_code(input int fastest_miss);
    int margin_code;
    margin_code = (fastest_miss < 1 ? 1 : fastest_miss) + 2;
    return margin_code > 15 ? 15 : margin_code;
  endfunction

  // launches at the model
  int      req_rises = 0;
  int      we_rises = 0;
  int      total_req = 0;
  int      total_we = 0;
  realtime last_request;

  always @(posedge core_req) begin
    if (total_req > 0 && $realtime - last_request < PERIOD) fail("two requests inside one clock");
    last_request = $realtime;
    req_rises++;
    total_req++;
  end

  // every request must reach the model as a search unless rflag is forced
  int     ignored = 0;
  longint answered = 0;

  always @(posedge core_req) begin
    #1;
    if (core.searches == answered && !forced) begin
      if (ignored == 0) $display("error at %0t ps: the model ignored a request at code %0d", $time, code);
      ignored++;
    end
    answered = core.searches;
  end

  always @(posedge core_we) begin
    we_rises++;
    total_we++;
  end

  // unknown outputs at every clock edge, from the first edge after reset is first asserted
  logic reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(clk)
    if (reset_seen) begin : unknown_check
      logic [5:0] unknown;
      #1;
      unknown = {$isunknown(rst), $isunknown(req), $isunknown(we), $isunknown(code), $isunknown(ready),
                 $isunknown(cal_fail)};
      if (unknown != 0) begin
        unknown_outputs += $countones(unknown);
        if (unknown_reports++ < REPORTS)
          $display("unknown output at %0t ps: rst %b req %b we %b code %b ready %b cal_fail %b",
                   $time, rst, req, we, code, ready, cal_fail);
      end
    end

  // words as written, unknown until then
  logic [15:0] stored [WORDS];
  logic [15:0] unjudged = '0;

  initial for (int i = 0; i < WORDS; i++) stored[i] = 'x;

  function automatic logic [15:0] expected_flags(input logic [15:0] search_key);
    logic [15:0] flags;
    for (int i = 0; i < WORDS; i++) flags[i] = $isunknown(stored[i]) ? 1'bx : stored[i] == search_key;
    return flags;
  endfunction

  // reset
  // rst_n low for hold ps from now; the outputs must reach their reset levels at once
  task automatic assert_reset(input int hold);
    rst_n = 1'b0;
    #1;
    if (rst !== 1'b1 || req !== 1'b0 || we !== 1'b0 || ready !== 1'b0)
      fail($sformatf("outputs not at reset: rst %b req %b we %b ready %b", rst, req, we, ready));
    #(hold - 1);
    rst_n = 1'b1;
  endtask

  function automatic int reset_hold();
    return PERIOD + pick(2 * PERIOD);
  endfunction

  // calibration
  operation_t  last_kind = IDLE;
  logic        last_ready = 1'b0;
  logic [15:0] last_key = '0;
  logic [15:0] last_wsel = '0;
  int          calibration_searches;

  // From the release of rst_n: clocks until ready, the searches before its edge and the spare one
  // at it. Leaves at the check time of that clock with the launch counts cleared.
  task automatic await_calibration(input int expected_code, input logic expected_fail);
    int first;
    int clocks;
    int spare;
    first = total_req;
    clocks = 0;
    calibration_searches = -1;
    do begin
      @(posedge clk);
      #1;
      clocks++;
    end while (ready !== 1'b1 && clocks < CALIBRATION_LIMIT);
    if (ready !== 1'b1) begin
      fail($sformatf("ready still low %0d clocks after reset", clocks));
      return;
    end
    calibration_searches = total_req - first;
    #(2 * BUFFER);
    spare = total_req - first - calibration_searches;
    if (code !== expected_code[3:0] || cal_fail !== expected_fail)
      fail($sformatf("calibrated to code %0d, cal_fail %b, against code %0d, cal_fail %b",
                     code, cal_fail, expected_code, expected_fail));
    if (calibration_searches < 8 || calibration_searches > 16)
      fail($sformatf("%0d calibration searches", calibration_searches));
    if (spare > 1) fail($sformatf("%0d searches at the edge that raised ready", spare));
    #(CHECK - 2 * BUFFER - 1);
    req_rises = 0;
    we_rises = 0;
    last_kind = IDLE;
    last_ready = 1'b0;
  endtask

  int   power_up_code;
  logic power_up_fail;

  task automatic power_up();
    #1;
    assert_reset(2 * PERIOD);
    await_calibration(power_up_code, power_up_fail);
  endtask

  // user
  int          searches_accepted = 0;
  int          writes_accepted = 0;
  int          searches_run = 0;
  int          writes_run = 0;
  int          refused = 0;
  int          refused_run = 0;
  int          flag_checks = 0;
  int          flag_errors = 0;
  int          move_key_after = 0;
  int          moved_unknown = -1;
  logic        presented;
  logic [15:0] flags_seen;

  task automatic check_flags(input logic [15:0] search_key, input logic key_moved);
    logic [15:0] expected;
    flags_seen = match;
    if (key_moved) begin
      moved_unknown = 0;
      for (int i = 0; i < WORDS; i++) moved_unknown += $isunknown(match[i]);
      if (moved_unknown != WORDS)
        fail($sformatf("key moved inside a search, %0d of %0d flags unknown", moved_unknown, WORDS));
      return;
    end
    expected = expected_flags(search_key);
    for (int i = 0; i < WORDS; i++)
      if (!unjudged[i]) begin
        flag_checks++;
        if (match[i] !== expected[i]) begin
          flag_errors++;
          fail($sformatf("key %h, word %0d holds %h: flag %b against %b", search_key, i, stored[i], match[i],
                         expected[i]));
        end
      end
  endtask

  // One clock from a rising edge. The operation accepted in the clock before starts at the edge,
  // the user presents the next one PRESENT later (with when_ready, only while ready is high), and
  // what ran in this clock is judged at CHECK.
  task automatic cycle(input operation_t kind, input logic [15:0] next_key, input logic [15:0] next_wsel,
                       input logic when_ready);
    operation_t  started;
    logic [15:0] search_key;
    logic        was_refused;
    logic        key_moved;
    int          move_at;

    @(posedge clk);
    started = last_ready === 1'b1 ? last_kind : IDLE;
    if (started == BOTH) started = WRITE;
    was_refused = last_ready !== 1'b1 && last_kind != IDLE;
    if (started != IDLE) key = last_key;
    if (started == WRITE) begin
      wsel = last_wsel;
      for (int i = 0; i < WORDS; i++) if (last_wsel[i]) stored[i] = last_key;
    end
    search_key = key;
    key_moved = started == SEARCH && move_key_after > 0;
    if (key_moved) begin
      move_at = move_key_after;
      move_key_after = 0;
      fork
        begin
          #(move_at);
          key = ~key;
        end
      join_none
    end

    #(PRESENT);
    presented = kind != IDLE && (ready === 1'b1 || !when_ready);
    if (!presented) kind = IDLE;
    search = kind == SEARCH || kind == BOTH;
    write = kind == WRITE || kind == BOTH;
    if (kind != IDLE && ready !== 1'b1) refused++;
    if (ready === 1'b1) begin
      searches_accepted += kind == SEARCH;
      writes_accepted += kind == WRITE || kind == BOTH;
    end
    last_kind = kind;
    last_ready = ready;
    last_key = next_key;
    last_wsel = next_wsel;

    #(CHECK - PRESENT);
    case (started)
      SEARCH:
        if (req_rises != 1 || we_rises != 0)
          fail($sformatf("accepted search: %0d req, %0d we", req_rises, we_rises));
        else begin
          searches_run++;
          check_flags(search_key, key_moved);
        end
      WRITE:
        if (we_rises != 1 || req_rises != 0)
          fail($sformatf("accepted write: %0d req, %0d we", req_rises, we_rises));
        else
          writes_run++;
      default:
        if (req_rises != 0 || we_rises != 0) begin
          if (was_refused) refused_run++;
          fail($sformatf("%0d req, %0d we with nothing accepted", req_rises, we_rises));
        end
    endcase
    req_rises = 0;
    we_rises = 0;
  endtask

  // presented in the first clock with ready high; it starts in the clock after
  task automatic run(input operation_t kind, input logic [15:0] next_key, input logic [15:0] next_wsel);
    do cycle(kind, next_key, next_wsel, 1'b1); while (!presented);
  endtask

  task automatic idle(input int clocks);
    repeat (clocks) cycle(IDLE, '0, '0, 1'b1);
  endtask

  // the operation presented last starts at the next edge, and rst_n falls offset ps after it
  task automatic start_then_reset(input int offset, input int hold);
    @(posedge clk);
    if (last_ready === 1'b1 && last_kind != IDLE) key = last_key;
    if (last_ready === 1'b1 && (last_kind == WRITE || last_kind == BOTH)) wsel = last_wsel;
    last_kind = IDLE;
    #(offset);
    search = 1'b0;
    write = 1'b0;
    assert_reset(hold);
  endtask

  function automatic logic [15:0] one_hot(input int word);
    return 16'd1 << word;
  endfunction

  // a random word that no word holds or is about to be written with
  function automatic logic [15:0] fresh_value();
    logic [15:0] value;
    logic        taken;
    do begin
      value = $random(seed);
      taken = last_kind != IDLE && last_key === value;
      for (int i = 0; i < WORDS; i++) taken |= stored[i] === value;
    end while (taken);
    return value;
  endfunction

  task automatic write_distinct();
    for (int i = 0; i < WORDS; i++) run(WRITE, fresh_value(), one_hot(i));
    idle(2);
  endtask

  // cases

  task automatic boundary_case();
    string name;
    name = $sformatf("%0d", boundary);
    if (boundary == NEVER) name = "never";
    $display("result: fastest miss at code %s, code %0d, cal_fail %b, %0d calibration searches",
             name, code, cal_fail, calibration_searches);
  endtask

  // the split is on from power-up, so only the power-up calibration is judged
  task automatic split_result();
    if (replica.searches != 4)
      fail($sformatf("%0d searches at the split code %0d", replica.searches, split_code));
    $display("result: replica split at code %0d on %0d alternate searches, code %0d, cal_fail %b, %0d searches at that code, %0d calibration searches",
             split_code, split_flips, code, cal_fail, replica.searches, calibration_searches);
  endtask

  task automatic handshake_case();
    localparam int CLOCKS = 400;
    int          roll;
    int          first_req;
    int          first_we;
    logic [15:0] next_key;
    first_req = total_req;
    first_we = total_we;
    repeat (CLOCKS) begin
      roll = pick(16);
      next_key = pick(2) ? stored[pick(WORDS)] : $random(seed);
      if ($isunknown(next_key)) next_key = $random(seed);
      if (roll < 6)       cycle(SEARCH, next_key, '0, 1'b1);
      else if (roll < 9)  cycle(WRITE, $random(seed), one_hot(pick(WORDS)), 1'b1);
      else if (roll < 11) cycle(SEARCH, next_key, '0, 1'b0);
      else if (roll < 12) cycle(WRITE, $random(seed), one_hot(pick(WORDS)), 1'b0);
      else                cycle(IDLE, '0, '0, 1'b1);
    end
    idle(3);
    if (searches_run != searches_accepted || writes_run != writes_accepted)
      fail($sformatf("searches accepted %0d, run %0d; writes accepted %0d, run %0d",
                     searches_accepted, searches_run, writes_accepted, writes_run));
    if (total_req - first_req != searches_run || total_we - first_we != writes_run)
      fail($sformatf("%0d req and %0d we pulses for %0d searches and %0d writes",
                     total_req - first_req, total_we - first_we, searches_run, writes_run));
    if (refused == 0) fail("no request presented with ready low");
    $display("result: %0d searches and %0d writes accepted and run, %0d req and %0d we pulses, %0d presented with ready low and %0d of them run, %0d flags compared",
             searches_accepted, writes_accepted, total_req - first_req, total_we - first_we, refused,
             refused_run, flag_checks);
  endtask

  task automatic flags_case();
    for (int i = 0; i < WORDS; i++) run(WRITE, $random(seed), one_hot(i));
    idle(2);
    for (int i = 0; i < WORDS; i++) begin
      run(SEARCH, stored[i], '0);
      for (int b = 0; b < 16; b++) run(SEARCH, stored[i] ^ (16'd1 << b), '0);
      run(SEARCH, ~stored[i], '0);
    end
    idle(2);
    if (flag_checks != WORDS * WORDS * 18) fail($sformatf("%0d flags compared", flag_checks));
    $display("result: %0d searches (hit, single miss in each bit, total miss, for each word), %0d flags compared, %0d wrong",
             searches_run, flag_checks, flag_errors);
  endtask

  task automatic misuse_case();
    int          runs_so_far;
    int          offset;
    int          word;
    logic [15:0] old_value;
    logic [15:0] new_value;
    logic [15:0] several;
    string       outcome;
    string       seen;
    int          wrong;

    write_distinct();

    // requests presented while ready is low, in the first clock of a write
    runs_so_far = refused_run;
    run(WRITE, fresh_value(), one_hot(3));
    cycle(SEARCH, stored[5], '0, 1'b0);
    cycle(IDLE, '0, '0, 1'b1);
    new_value = fresh_value();
    run(WRITE, fresh_value(), one_hot(4));
    cycle(WRITE, new_value, one_hot(6), 1'b0);
    idle(2);
    run(SEARCH, new_value, '0);
    idle(1);
    if (refused_run != runs_so_far) seen = "a launch followed";
    else if (flags_seen[6] === 1'b1) seen = "the write ran";
    else if (flags_seen[6] !== 1'b0) seen = "word 6 unknown";
    else seen = "neither ran";
    $display("misuse: search, then write, presented with ready low (first clock of a write): %s", seen);

    // search and write together
    runs_so_far = searches_run;
    new_value = fresh_value();
    run(BOTH, new_value, one_hot(9));
    idle(1);
    run(SEARCH, new_value, '0);
    idle(1);
    seen = "not the write alone";
    if (searches_run == runs_so_far + 1 && flags_seen === one_hot(9)) seen = "the write ran, the search did not";
    $display("misuse: search and write presented together: %s", seen);

    // wsel with several bits set
    several = one_hot(2) | one_hot(7) | one_hot(11);
    new_value = fresh_value();
    run(WRITE, new_value, several);
    idle(1);
    run(SEARCH, new_value, '0);
    idle(1);
    seen = "";
    for (int i = 0; i < WORDS; i++) if (flags_seen[i] === 1'b1) seen = {seen, $sformatf(" %0d", i)};
    wrong = 0;
    for (int i = 0; i < WORDS; i++) if (!several[i]) begin
      run(SEARCH, stored[i], '0);
      idle(1);
      wrong += flags_seen[i] !== 1'b1;
    end
    $display("misuse: wsel %h (3 bits set): words%s read the new word, %0d of the 13 others lost theirs",
             several, seen, wrong);

    // key moved inside a search
    move_key_after = 1000;
    run(SEARCH, stored[12], '0);
    idle(1);
    $display("misuse: key moved 1.0 ns after the search started: %0d of 16 flags unknown", moved_unknown);
    run(SEARCH, stored[12], '0);
    idle(1);
    seen = "flags wrong";
    if (flags_seen === one_hot(12)) seen = "flags right";
    $display("misuse: the next search with a held key: %s", seen);

    // reset inside a write, before we, with a short pulse, with a cut pulse and at random
    outcome = "";
    for (int point = 0; point < 4; point++) begin
      case (point)
        0: offset = 1 + pick(PERIOD / 2 - 1);
        1: offset = PERIOD / 2 + 150 + pick(200);
        2: offset = PERIOD / 2 + 500 + pick(PERIOD - 600);
        default: offset = 1 + pick(2 * PERIOD - 1);
      endcase
      do word = pick(WORDS); while ($isunknown(stored[word]));
      old_value = stored[word];
      new_value = fresh_value();
      run(WRITE, new_value, one_hot(word));
      start_then_reset(offset, reset_hold());
      await_calibration(calibrated_code(boundary), 1'b0);
      unjudged = one_hot(word);
      run(SEARCH, old_value, '0);
      idle(1);
      seen = {$sformatf("%b", flags_seen[word])};
      run(SEARCH, new_value, '0);
      idle(1);
      seen = {seen, $sformatf("%b", flags_seen[word])};
      unjudged = '0;
      if (seen == "10") seen = "unchanged";
      else if (seen == "01") seen = "written";
      else if (seen == "xx") seen = "unknown";
      else begin
        fail($sformatf("reset %0d ps into a write left word %0d reading %s for the old and new words",
                       offset, word, seen));
        seen = {"wrong (", seen, ")"};
      end
      stored[word] = seen == "unchanged" ? old_value : seen == "written" ? new_value : 'x;
      outcome = {outcome, point == 0 ? "" : ", ", $sformatf("%0.1f ns %s", offset / 1000.0, seen)};
    end
    $display("misuse: reset during a write, word after recalibration: %s", outcome);
  endtask

  task automatic reset_case();
    int          offset;
    int          resets;
    int          rounds;
    logic [15:0] value;
    resets = 1;
    rounds = 4;
    for (int round = 0; round < rounds; round++) begin
      // inside the calibration that follows a reset
      assert_reset(reset_hold());
      #(pick(8 * PERIOD));
      assert_reset(reset_hold());
      await_calibration(calibrated_code(boundary), 1'b0);

      // inside a write
      value = $random(seed);
      run(WRITE, value, one_hot(pick(WORDS)));
      offset = 1 + pick(2 * PERIOD - 1);
      start_then_reset(offset, reset_hold());
      await_calibration(calibrated_code(boundary), 1'b0);

      // inside a search
      run(SEARCH, $random(seed), '0);
      offset = 1 + pick(PERIOD / 2 - 1);
      start_then_reset(offset, reset_hold());
      await_calibration(calibrated_code(boundary), 1'b0);
      resets += 4;
    end

    // replica flag unknown from the reset up to the first calibration search
    force rflag = 1'bx;
    assert_reset(reset_hold());
    fork
      begin
        @(posedge core_req);
        release rflag;
      end
    join_none
    await_calibration(calibrated_code(boundary), 1'b0);

    // unknown through a whole calibration, which then counts every probe as too early
    force rflag = 1'bx;
    forced = 1'b1;
    assert_reset(reset_hold());
    await_calibration(15, 1'b1);
    release rflag;
    forced = 1'b0;
    assert_reset(reset_hold());
    await_calibration(calibrated_code(boundary), 1'b0);
    resets += 3;
    $display("result: %0d resets (%0d each inside a calibration, a write and a search), rflag unknown at power-up and forced unknown twice",
             resets, rounds);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic bench: no +case=NAME");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "logic bench: no +seed=N");
    if (!$value$plusargs("boundary=%d", boundary)) $fatal(1, "logic bench: no +boundary=CODE");
    power_up_code = calibrated_code(boundary);
    power_up_fail = boundary == NEVER;
    if (case_name == "split") begin
      // a second split counts as too early, so two of them move the fastest miss up by one
      if (!$value$plusargs("flips=%d", split_flips)) $fatal(1, "logic bench: no +flips=N");
      split_code = boundary[3:0];
      if (split_flips >= 2) power_up_code = calibrated_code(boundary + 1);
    end

    power_up();
    if (case_name == "boundary")       boundary_case();
    else if (case_name == "split")     split_result();
    else if (case_name == "handshake") handshake_case();
    else if (case_name == "flags")     flags_case();
    else if (case_name == "misuse")    misuse_case();
    else if (case_name == "reset")     reset_case();
    else $fatal(1, "logic bench: unknown case %s", case_name);
    if (ignored > 0) fail($sformatf("the model ignored %0d of %0d requests", ignored, total_req));
    $display("logic bench done: case %s, %0d failures, %0d unknown outputs", case_name, failures, unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * CLOCK_LIMIT);
    $fatal(1, "logic bench: clock limit reached");
  end

endmodule
