`timescale 1ps/1ps

// Real-number model of cam_core. Times in ps, energies in fJ, current in nA; every figure comes
// from the parameter file named by +params=FILE, written per corner by the model bench.
module cam_model (
  input  logic        rst,
  input  logic        req,
  input  logic        we,
  input  logic [15:0] key,
  input  logic [15:0] wsel,
  input  logic [3:0]  code,
  output logic [15:0] match,
  output logic        rflag
);

  localparam int WORDS = 16;
  localparam int CODES = 16;

  // parameters
  real t_clear;           // req to flags cleared by dis
  real t_nsl;             // req to nsl_en
  real t_strobe [CODES];  // nsl_en to stb, per code
  real t_flag;            // stb to a set flag
  real t_miss;            // nsl_en to the slowest single-miss match line at half supply
  real t_replica;         // nsl_en to the replica match line at half supply
  real t_resolve;         // least stb delay after a half-supply crossing that reads a miss
  real t_done;            // stb to done, the end of the search
  real t_write;           // least we pulse that writes a cell
  real e_fixed;           // per search: ctrl, NOR search lines, flag latches
  real e_timing [CODES];  // per search: bias, delay line and strobe at each code
  real e_esl;             // per energizer search-line bit that changes, with the rows' miss nodes
  real e_ml;              // per energized match line
  real e_write;           // per write
  real i_standby;         // clock stopped, data held

  // state
  logic [15:0] word [WORDS];
  logic [2:0]  energizer_key;
  logic [15:0] search_key;
  logic        key_moved;
  logic        busy;
  logic        collided;
  realtime     request_time;
  realtime     write_start;

  // running figures, read by the benches
  longint searches;
  longint writes;
  longint energized_rows;
  longint misread_flags;
  real    energy_total;
  real    energy_ml;
  real    last_latency;
  real    last_energy;

  localparam int ENTRIES = 64;
  string given_name [ENTRIES];
  real   given_value [ENTRIES];
  int    given_count = 0;

  function automatic real lookup(input string name);
    for (int i = 0; i < given_count; i++)
      if (given_name[i] == name) return given_value[i];
    $fatal(1, "cam_model: parameter %s missing", name);
    return 0.0;
  endfunction

  initial begin : load
    string       path, name, line;
    real         value;
    int          file;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "cam_model: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cam_model: cannot open %s", path);
    // one "name value" a line; blank lines and lines that begin with '#' are skipped
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "cam_model: unreadable line in %s: %s", path, line);
      if (given_count == ENTRIES) $fatal(1, "cam_model: more than %0d parameters in %s", ENTRIES, path);
      given_name[given_count]  = name;
      given_value[given_count] = value;
      given_count++;
    end
    $fclose(file);
    t_clear   = lookup("t_clear_ps");
    t_nsl     = lookup("t_nsl_ps");
    t_flag    = lookup("t_flag_ps");
    t_miss    = lookup("t_miss_ps");
    t_replica = lookup("t_replica_ps");
    t_resolve = lookup("t_resolve_ps");
    t_done    = lookup("t_done_ps");
    t_write   = lookup("t_write_ps");
    e_fixed   = lookup("e_fixed_fj");
    e_esl     = lookup("e_esl_fj");
    e_ml      = lookup("e_ml_fj");
    e_write   = lookup("e_write_fj");
    i_standby = lookup("i_standby_na");
    for (int k = 0; k < CODES; k++) begin
      t_strobe[k] = lookup($sformatf("t_strobe_ps_%0d", k));
      e_timing[k] = lookup($sformatf("e_timing_fj_%0d", k));
    end
  end

  initial begin
    match          = 'x;
    rflag          = 1'bx;
    energizer_key  = 'x;
    busy           = 1'b0;
    collided       = 1'b0;
    key_moved      = 1'b0;
    searches       = 0;
    writes         = 0;
    energized_rows = 0;
    misread_flags  = 0;
    energy_total   = 0.0;
    energy_ml      = 0.0;
    for (int i = 0; i < WORDS; i++) word[i] = 'x;
  end

  // a row reads a miss where the strobe comes later than its crossing plus the resolution
  function automatic logic strobe_reads_miss(input real crossing, input logic [3:0] at_code);
    return t_strobe[at_code] > crossing + t_resolve;
  endfunction

  function automatic int changed_bits(input logic [2:0] old_bits, input logic [2:0] new_bits);
    int count = 0;
    for (int b = 0; b < 3; b++) if (old_bits[b] !== new_bits[b]) count++;
    return count;
  endfunction

  task automatic wait_until(input realtime at);
    if (at > $realtime) #(at - $realtime);
  endtask

  // search
  always @(posedge req) begin : search
    logic [15:0] result;
    logic [3:0]  at_code;
    int          energized;
    real         energy;

    if (rst || busy) disable search;
    if (req !== 1'b1 || rst !== 1'b0) begin
      // an unknown request or reset leaves every flag unknown
      match = 'x;
      rflag = 1'bx;
      disable search;
    end
    busy         = 1'b1;
    collided     = 1'b0;
    request_time = $realtime;
    search_key   = key;
    key_moved    = 1'b0;
    searches++;

    wait_until(request_time + t_clear);
    match = '0;
    rflag = 1'b0;

    // the delay line reads the code once it runs, after cam_ctrl has moved it
    wait_until(request_time + t_nsl);
    at_code = code;

    // energy: fixed periphery, energizer search lines toggled, match lines of the energized rows
    energized = 1;
    for (int i = 0; i < WORDS; i++)
      if (word[i][2:0] === search_key[2:0]) energized++;
    energy = e_fixed + ($isunknown(at_code) ? 0.0 : e_timing[at_code])
           + e_esl * changed_bits(energizer_key, search_key[2:0]) + e_ml * energized;
    energizer_key  = search_key[2:0];
    energized_rows += energized;
    energy_total   += energy;
    energy_ml      += e_ml * energized;
    last_energy    = energy;

    if ($isunknown(at_code)) begin
      wait_until(request_time + t_nsl + t_flag);
      match = 'x;
      rflag = 1'bx;
      wait_until(request_time + t_nsl + t_done);
      busy = 1'b0;
      disable search;
    end

    wait_until(request_time + t_nsl + t_strobe[at_code] + t_flag);
    for (int i = 0; i < WORDS; i++) begin
      if ($isunknown(word[i]) || $isunknown(search_key) || key_moved || collided)
        result[i] = 1'bx;
      else if (word[i] == search_key)
        result[i] = 1'b1;
      else if (word[i][2:0] != search_key[2:0])
        result[i] = 1'b0;
      else
        // the slowest single miss stands for every miss in the NOR bits
        result[i] = !strobe_reads_miss(t_miss, at_code);
      if (result[i] === 1'b1 && word[i] !== search_key) misread_flags++;
    end
    match        = result;
    rflag        = collided ? 1'bx : !strobe_reads_miss(t_replica, at_code);
    last_latency = $realtime - request_time;

    wait_until(request_time + t_nsl + t_strobe[at_code] + t_done);
    busy = 1'b0;
  end

  // a request inside a running search leaves every flag unknown
  always @(posedge req)
    if (busy && $realtime != request_time) begin
      collided = 1'b1;
      match    = 'x;
      rflag    = 1'bx;
    end

  // key must hold from req until the flags are valid
  always @(key) if (busy) key_moved = 1'b1;

  // reset returns the core to idle at once
  always @(posedge rst) begin
    disable search;
    busy = 1'b0;
  end

  // write: the selected word lines follow we, so a cut pulse leaves those words unknown
  always @(posedge we) write_start = $realtime;

  always @(negedge we) begin
    writes++;
    energy_total += e_write;
    for (int i = 0; i < WORDS; i++)
      if (wsel[i] !== 1'b0)
        word[i] = ($realtime - write_start >= t_write && wsel[i] === 1'b1) ? key : 'x;
  end

endmodule
