// ----------------------------------------------------------------------------
// kapsi_seq_tb.sv   self-checking bench of the pulse sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module kapsi_seq_tb;

  localparam int unsigned COUNT_BITS  = 11;
  localparam time         PERIOD      = 1000ns;
  // The product instance runs the module's defaults, as build/kapsi_seq.vvp does: its fixed
  // discharges are written here, so that a changed default fails.
  localparam int unsigned ABORT_DIS   = 30000;
  localparam int unsigned RESET_DIS   = 30000;
  // The second instance runs beside it on the same lines with fixed discharges of its own,
  // which differ, so that one taken for the other fails; it is recorded in the last tests.
  localparam int unsigned S_ABORT_DIS = 60;
  localparam int unsigned S_RESET_DIS = 90;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b1;
  bit                    reset_seen = 1'b0;
  logic                  trig = 1'b0;
  logic                  abort = 1'b0;
  logic                  fault = 1'b0;
  logic                  anodic_first = 1'b0;
  logic                  dis_hold = 1'b0;
  logic [5:0]            code_in = 6'd0;
  logic                  rng_in = 1'b0;
  logic [COUNT_BITS-1:0] t_settle = 11'd300;
  logic [COUNT_BITS-1:0] t_phase = 11'd200;
  logic [COUNT_BITS-1:0] t_gap = 11'd50;
  logic [COUNT_BITS-1:0] t_dis = 11'd1000;
  logic [5:0]            code,   code_s;
  logic                  rng,    rng_s;
  logic                  cath,   cath_s;
  logic                  anod,   anod_s;
  logic                  dis,    dis_s;
  logic                  busy,   busy_s;

  int failures = 0;
  int unknown_outputs = 0;

  kapsi_seq dut (
    .clk, .rst_n, .trig, .abort, .anodic_first, .dis_hold, .code_in, .rng_in, .t_settle,
    .t_phase, .t_gap, .t_dis, .fault, .code, .rng, .cath, .anod, .dis, .busy);

  kapsi_seq #(.ABORT_DIS(S_ABORT_DIS), .RESET_DIS(S_RESET_DIS)) dut_short (
    .clk, .rst_n, .trig, .abort, .anodic_first, .dis_hold, .code_in, .rng_in, .t_settle,
    .t_phase, .t_gap, .t_dis, .fault, .code(code_s), .rng(rng_s), .cath(cath_s),
    .anod(anod_s), .dis(dis_s), .busy(busy_s));

  always #(PERIOD / 2) clk = ~clk;

  function automatic void fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endfunction

  function automatic string who(int n);
    return n ? "short instance" : "product instance";
  endfunction

  // cath, anod, dis and busy of instance n
  function automatic logic [3:0] lines_of(int n);
    return n ? {cath_s, anod_s, dis_s, busy_s} : {cath, anod, dis, busy};
  endfunction

  // ---- checks on every edge, both instances ----

  // The code and range of a running pulse hold from one busy sample to the next; only a reset
  // may clear them.
  logic [6:0] held_settings [2];
  bit         held_busy     [2] = '{1'b0, 1'b0};

  task automatic watch(input int n, input logic [5:0] c, input logic r, input logic ca,
                       input logic an, input logic di, input logic bu);
    if (^{c, r, ca, an, di, bu} === 1'bx) begin
      if (reset_seen) begin
        unknown_outputs++;
        $display("UNKNOWN at %0t, %s: %b %b %b %b %b %b", $time, who(n), c, r, ca, an, di, bu);
      end
    end else begin
      if (ca && an) fail($sformatf("%s: both phases on", who(n)));
      if ((ca || an) && di) fail($sformatf("%s: a phase on with the discharge gate", who(n)));
      if ((ca || an) && !bu) fail($sformatf("%s: a phase on while not busy", who(n)));
      if (rst_n && held_busy[n] && bu && {c, r} !== held_settings[n])
        fail($sformatf("%s: code or range changed while busy: %b to %b", who(n),
                       held_settings[n], {c, r}));
    end
    held_settings[n] = {c, r};
    held_busy[n]     = (bu === 1'b1);
  endtask

  always @(posedge clk) begin
    watch(0, code, rng, cath, anod, dis, busy);
    watch(1, code_s, rng_s, cath_s, anod_s, dis_s, busy_s);
  end

  // ---- pulse recorder ----
  // One symbol a clock: C cathodic, A anodic, D discharge (busy), H gate held on in idle,
  // S busy with nothing on (settle, gap), I idle with the gate open, X unknown. Runs are kept
  // as text such as "I1 S300 C200 S50 A200 D1000 I"; the last run is cut by the window.

  int sel = 0;   // instance recorded: 0 product, 1 short

  function automatic byte symbol();
    logic c, a, d, b;
    {c, a, d, b} = lines_of(sel);
    if (^{c, a, d, b} === 1'bx) return "X";
    if (c) return "C";
    if (a) return "A";
    if (d) return b ? "D" : "H";
    return b ? "S" : "I";
  endfunction

  localparam int MAX_RUNS = 64;
  byte   run_sym [0:MAX_RUNS-1];
  int    run_len [0:MAX_RUNS-1];
  int    runs;
  string seen;

  function automatic void push(byte sym, int len);
    if (len <= 0) return;
    if (runs > 0 && run_sym[runs - 1] == sym) run_len[runs - 1] += len;
    else if (runs == MAX_RUNS) fail("more runs than the recorder holds");
    else begin
      run_sym[runs] = sym;
      run_len[runs] = len;
      runs++;
    end
  endfunction

  function automatic string text();
    string out;
    out = "";
    for (int k = 0; k < runs; k++) begin
      if (k == runs - 1) out = $sformatf("%s%c", out, run_sym[k]);
      else               out = $sformatf("%s%c%0d ", out, run_sym[k], run_len[k]);
    end
    return out;
  endfunction

  task automatic record(int cycles);
    runs = 0;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      push(symbol(), 1);
    end
    seen = text();
  endtask

  function automatic void compare(string name);
    string want;
    want = text();
    if (seen != want) fail($sformatf("%s: got \"%s\", expected \"%s\"", name, seen, want));
  endfunction

  // ---- reference model of one accepted pulse ----
  // trig is sampled at the next edge and the outputs are registered, so the idle state before
  // the trig (I, or H with the gate held) shows for one more sample.

  task automatic expect_pulse(input string name, input bit settle, input bit anodic,
                              input int ns, input int np, input int ng, input int nd,
                              input byte idle_before, input byte idle_after);
    runs = 0;
    push(idle_before, 1);
    if (settle) push("S", ns);
    push(anodic ? "A" : "C", np);
    push("S", ng);
    push(anodic ? "C" : "A", np);
    push("D", nd);
    push(idle_after, 1);
    compare(name);
  endtask

  // The pulse of the cut tests (settle 20, phases 30, gap 10, discharge 40) as recorded from
  // its trig up to sample `samples`, then a discharge of nd samples and the gate held in idle,
  // or with nd 0 a discharge to the end of the record. An abort sampled at edge k shows from
  // sample k + 1.
  byte cut_sym [5] = '{"S", "C", "S", "A", "D"};
  int  cut_len [5] = '{20, 30, 10, 30, 40};

  task automatic expect_cut(input string name, input int samples, input byte idle_before,
                            input int nd);
    int left;
    int length;
    runs = 0;
    push(idle_before, 1);
    left = samples - 1;
    for (int k = 0; k < 5; k++) begin
      length = cut_len[k] < left ? cut_len[k] : left;
      push(cut_sym[k], length);
      left -= length;
    end
    if (nd > 0) begin
      push("D", nd);
      push("H", 1);
    end else begin
      push("D", 1);
    end
    compare(name);
  endtask

  // After a reset is released: busy and the discharge gate for exactly `cycles` samples, no
  // phase, then the gate held on in idle.
  task automatic check_reset_discharge(input string name, input int n, input int cycles);
    int count;
    logic c, a, d, b;
    count = 0;
    forever begin
      @(posedge clk);
      #1;
      {c, a, d, b} = lines_of(n);
      if (b !== 1'b1 || count > 2 * cycles) break;
      if (c !== 1'b0 || a !== 1'b0 || d !== 1'b1)
        fail($sformatf("%s, %s: a phase or the gate open in the reset's discharge", name,
                       who(n)));
      count++;
    end
    if (count != cycles)
      fail($sformatf("%s, %s: discharge of %0d cycles, expected %0d", name, who(n), count,
                     cycles));
    repeat (5) begin
      if (d !== 1'b1 || b !== 1'b0 || c !== 1'b0 || a !== 1'b0)
        fail($sformatf("%s, %s: gate not held on in idle after the discharge", name, who(n)));
      @(posedge clk);
      #1;
      {c, a, d, b} = lines_of(n);
    end
  endtask

  // clock edges of the cut tests after the trig, and the state that each one cuts: the first
  // phase runs over edges 21 to 51, the gap to 61, the second phase to 91, the discharge from
  // there (to 92 with t_dis 1)
  int    cuts       [8] = '{3, 25, 51, 55, 61, 75, 91, 100};
  string cut_states [8] = '{"settle", "first phase", "first phase's last edge", "gap",
                            "gap's last edge", "second phase", "second phase's last edge",
                            "discharge"};

  function automatic int cut_edge(int k, int td);
    return (k == 7 && td == 1) ? 92 : cuts[k];
  endfunction

  task automatic pulse_trig();
    @(negedge clk) trig = 1'b1;
    @(negedge clk) trig = 1'b0;
  endtask

  // abort sampled at edge `at` after the start (the trig's edge is 1)
  task automatic pulse_abort(int at);
    repeat (at) @(negedge clk);
    abort = 1'b1;
    @(negedge clk) abort = 1'b0;
  endtask

  // fault sampled at edges `at` to `at` + length - 1
  task automatic hold_fault(int at, int length);
    repeat (at) @(negedge clk);
    fault = 1'b1;
    repeat (length) @(negedge clk);
    fault = 1'b0;
  endtask

  // The fault as the latch gives it, asynchronous: it rises `offset` after clock edge `after`
  // and lasts `length` periods. Three periods after it rises both instances must have their
  // phases off and the gate on. Sampled first at edge after + 1, it shows in the outputs from
  // sample after + 3, as an abort sampled at edge after + 2 does.
  task automatic async_fault(input string name, input int after, input time offset,
                             input int length);
    time rise;
    repeat (after) @(posedge clk);
    #(offset) fault = 1'b1;
    rise = $time;
    fork
      #(length * PERIOD) fault = 1'b0;
      begin
        #(3 * PERIOD);
        for (int n = 0; n < 2; n++)
          if (lines_of(n) !== 4'b0011)
            fail($sformatf("%s, %s: %b (cath anod dis busy) %0d ns after the fault rose",
                           name, who(n), lines_of(n), $time - rise));
      end
    join
  endtask

  // until busy falls, bounded: a sequencer that never ends its pulse fails here
  task automatic wait_idle(input int n = 0);
    int cycles;
    cycles = 0;
    while ((n ? busy_s : busy) !== 1'b0 && cycles < 4 * ABORT_DIS) begin
      @(posedge clk);
      cycles++;
    end
    if ((n ? busy_s : busy) !== 1'b0)
      fail($sformatf("%s still busy after %0d cycles", who(n), cycles));
    repeat (3) @(posedge clk);
  endtask

  task automatic cut_settings(input int code_value);
    code_in = 6'(code_value); rng_in = 1'b1; anodic_first = 1'b0; dis_hold = 1'b0;
    t_settle = 11'd20; t_phase = 11'd30; t_gap = 11'd10; t_dis = 11'd40;
  endtask

  // After a cut: the gate stays on in idle for 100 samples, and the next accepted trig with the
  // same settings opens it and settles before the first phase; a whole pulse then follows.
  task automatic expect_held_then_settle(input string name, input int td);
    record(100);
    runs = 0; push("H", 100); compare({name, ": gate held in idle"});
    fork pulse_trig(); record(100 + td + 5); join
    expect_pulse({name, ": next pulse"}, 1, 0, 20, 30, 10, td, "H", "I");
    wait_idle();
  endtask

  // ---- tests ----

  initial begin
    // reset: outputs known at once and the gate on while held
    #(PERIOD / 5) rst_n = 1'b0;
    #1 reset_seen = 1'b1;
    if ((^{code, rng, cath, anod, dis, busy, code_s, rng_s, cath_s, anod_s, dis_s, busy_s}
         === 1'bx)) begin
      unknown_outputs++;
      $display("UNKNOWN right after reset: %b %b %b %b %b %b", code, rng, cath, anod, dis, busy);
    end
    #(3 * PERIOD);
    if (!(dis === 1'b1 && cath === 1'b0 && anod === 1'b0)) fail("reset did not force discharge");
    if (rng !== 1'b0) fail("reset did not select the full range");
    @(negedge clk) rst_n = 1'b1;
    fork
      check_reset_discharge("reset at start", 0, RESET_DIS);
      check_reset_discharge("reset at start", 1, S_RESET_DIS);
    join
    wait_idle();

    // default pulse after reset, code 63: counted settle, cathodic first; the gate held since
    // the reset opens at the trig and stays open after a pulse with dis_hold low
    code_in = 6'd63;
    fork pulse_trig(); record(1800); join
    expect_pulse("default", 1, 0, 300, 200, 50, 1000, "H", "I");
    if (code !== 6'd63) fail("code not latched");
    wait_idle();
    if (code !== 6'd63) fail("code not held after the pulse");

    // same code again: no settle
    fork pulse_trig(); record(1500); join
    expect_pulse("same code", 0, 0, 300, 200, 50, 1000, "I", "I");
    wait_idle();

    // anodic first, short counts, new code
    anodic_first = 1'b1; code_in = 6'd1; t_settle = 11'd20; t_phase = 11'd30; t_gap = 11'd7;
    t_dis = 11'd40;
    fork pulse_trig(); record(200); join
    expect_pulse("anodic first", 1, 1, 20, 30, 7, 40, "I", "I");
    wait_idle();

    // settings written during every state leave the running pulse unchanged
    anodic_first = 1'b0; code_in = 6'd5; rng_in = 1'b0; t_settle = 11'd20; t_phase = 11'd30;
    t_gap = 11'd10; t_dis = 11'd40; dis_hold = 1'b0;
    fork
      pulse_trig();
      record(200);
      begin
        repeat (5) @(negedge clk);
        code_in = 6'd60; rng_in = 1'b1; anodic_first = 1'b1; t_phase = 11'd5; t_gap = 11'd3;
        t_dis = 11'd9; t_settle = 11'd2; dis_hold = 1'b1;
        repeat (30) @(negedge clk);
        code_in = 6'd7; rng_in = 1'b0; anodic_first = 1'b0; t_phase = 11'd60; dis_hold = 1'b0;
        repeat (20) @(negedge clk);
        rng_in = 1'b1; anodic_first = 1'b1; t_phase = 11'd1; t_gap = 11'd90; dis_hold = 1'b1;
        repeat (20) @(negedge clk);
        rng_in = 1'b0; t_dis = 11'd3; anodic_first = 1'b0;
        repeat (30) @(negedge clk);
        rng_in = 1'b1; code_in = 6'd9;
      end
    join
    expect_pulse("settings changed while busy", 1, 0, 20, 30, 10, 40, "I", "I");
    if (code !== 6'd5) fail("code changed while busy");
    if (rng !== 1'b0) fail("range changed while busy");
    wait_idle();

    // trig while busy is ignored
    anodic_first = 1'b0; code_in = 6'd5; rng_in = 1'b0; t_settle = 11'd20; t_phase = 11'd30;
    t_gap = 11'd10; t_dis = 11'd40; dis_hold = 1'b0;
    fork
      pulse_trig();
      record(200);
      begin repeat (40) @(negedge clk); pulse_trig(); end
    join
    expect_pulse("trig while busy", 0, 0, 20, 30, 10, 40, "I", "I");
    wait_idle();

    // held discharge in idle, and open again after the next pulse with dis_hold low
    dis_hold = 1'b1;
    fork pulse_trig(); record(200); join
    expect_pulse("discharge held", 0, 0, 20, 30, 10, 40, "I", "H");
    wait_idle();
    if (dis !== 1'b1) fail("discharge not held in idle");
    dis_hold = 1'b0;
    fork pulse_trig(); record(200); join
    expect_pulse("discharge no longer held", 0, 0, 20, 30, 10, 40, "H", "I");
    wait_idle();

    // a new range alone gets the settle, as a new code does
    rng_in = 1'b1;
    fork pulse_trig(); record(200); join
    expect_pulse("low range", 1, 0, 20, 30, 10, 40, "I", "I");
    if (rng !== 1'b1 || code !== 6'd5) fail("range not latched alone");
    wait_idle();
    fork pulse_trig(); record(200); join
    expect_pulse("same range", 0, 0, 20, 30, 10, 40, "I", "I");
    wait_idle();
    rng_in = 1'b0;
    fork pulse_trig(); record(200); join
    expect_pulse("full range", 1, 0, 20, 30, 10, 40, "I", "I");
    if (rng !== 1'b0) fail("full range not latched");
    wait_idle();

    // phase count capped at MAX_PHASE (1000), latched after a settle and loaded straight from
    // idle
    code_in = 6'd20; t_settle = 11'd20; t_phase = 11'd2047; t_gap = 11'd10; t_dis = 11'd40;
    fork pulse_trig(); record(2200); join
    expect_pulse("phase 2047 after a settle", 1, 0, 20, 1000, 10, 40, "I", "I");
    wait_idle();
    fork pulse_trig(); record(2200); join
    expect_pulse("phase 2047 from idle", 0, 0, 20, 1000, 10, 40, "I", "I");
    wait_idle();
    t_phase = 11'd1001;
    fork pulse_trig(); record(2200); join
    expect_pulse("phase 1001", 0, 0, 20, 1000, 10, 40, "I", "I");
    wait_idle();
    t_phase = 11'd999;
    fork pulse_trig(); record(2200); join
    expect_pulse("phase 999", 0, 0, 20, 999, 10, 40, "I", "I");
    wait_idle();

    // gap count capped at MAX_GAP (1000)
    t_phase = 11'd30;
    t_gap = 11'd2047;
    fork pulse_trig(); record(1200); join
    expect_pulse("gap 2047", 0, 0, 20, 30, 1000, 40, "I", "I");
    wait_idle();
    t_gap = 11'd1001;
    fork pulse_trig(); record(1200); join
    expect_pulse("gap 1001", 0, 0, 20, 30, 1000, 40, "I", "I");
    wait_idle();
    t_gap = 11'd999;
    code_in = 6'd21;
    fork pulse_trig(); record(1200); join
    expect_pulse("gap 999 after a settle", 1, 0, 20, 30, 999, 40, "I", "I");
    wait_idle();
    t_gap = 11'd2047;
    code_in = 6'd22;
    fork pulse_trig(); record(1200); join
    expect_pulse("gap 2047 after a settle", 1, 0, 20, 30, 1000, 40, "I", "I");
    wait_idle();

    // the shortest discharges: a count of 1, and of 0, lasts one period
    t_gap = 11'd10; t_dis = 11'd1;
    fork pulse_trig(); record(200); join
    expect_pulse("t_dis 1", 0, 0, 20, 30, 10, 1, "I", "I");
    wait_idle();
    t_dis = 11'd0;
    fork pulse_trig(); record(200); join
    expect_pulse("t_dis 0", 0, 0, 20, 30, 10, 1, "I", "I");
    wait_idle();

    // An abort in every state and at the last edge of each phase and of the gap, with t_dis 1
    // and 2047: the fixed discharge of ABORT_DIS at once, never t_dis and never the rest of the
    // pulse, then the gate held on in idle until the next accepted trig, which settles although
    // the code is the same. An abort in the discharge changes nothing.
    for (int pass = 0; pass < 2; pass++) begin
      int td;
      td = pass ? 2047 : 1;
      for (int k = 0; k < 8; k++) begin
        string name;
        int    at;
        name = $sformatf("abort in the %s, t_dis %0d", cut_states[k], td);
        at = cut_edge(k, td);
        cut_settings(10 + 8 * pass + k);
        t_dis = 11'(td);
        fork
          pulse_trig();
          record(k == 7 ? 100 + td + 5 : at + ABORT_DIS + 5);
          pulse_abort(at);
        join
        if (k == 7) expect_pulse(name, 1, 0, 20, 30, 10, td, "I", "I");
        else        expect_cut(name, at, "I", ABORT_DIS);
        wait_idle();
        if (k == 7) begin
          fork pulse_trig(); record(100 + td + 5); join
          expect_pulse({name, ": next pulse"}, 0, 0, 20, 30, 10, td, "I", "I");
          wait_idle();
        end else begin
          expect_held_then_settle(name, td);
        end
      end
    end

    // the gate held after an abort stays on through an abort in idle and a trig ignored in the
    // abort's discharge; the next accepted trig opens it and settles for the same code, and the
    // one after that does not
    cut_settings(30);
    fork
      pulse_trig();
      record(25 + ABORT_DIS + 40);
      pulse_abort(25);
      begin repeat (40) @(negedge clk); pulse_trig(); end
      begin
        repeat (25 + ABORT_DIS + 20) @(negedge clk);
        abort = 1'b1;
        @(negedge clk) abort = 1'b0;
      end
    join
    expect_cut("abort, then a trig in its discharge and an abort in idle", 25, "I", ABORT_DIS);
    fork pulse_trig(); record(200); join
    expect_pulse("whole pulse after an abort", 1, 0, 20, 30, 10, 40, "H", "I");
    wait_idle();
    fork pulse_trig(); record(200); join
    expect_pulse("same code after a whole pulse", 0, 0, 20, 30, 10, 40, "I", "I");
    wait_idle();
    fork
      record(30);
      begin repeat (10) @(negedge clk); abort = 1'b1; @(negedge clk) abort = 1'b0; end
    join
    runs = 0; push("I", 30); compare("abort in idle with the gate open");

    // A fault in every state, asynchronous at several points of the clock period and of
    // several lengths: phases off and the gate on within three periods of its rise (checked
    // in async_fault), then the fixed discharge of ABORT_DIS after the synchronised fault was
    // last seen, the gate held in idle, and the next pulse settled.
    for (int k = 0; k < 8; k++) begin
      string name;
      int    length;
      time   offset;
      length = (k % 3 == 0) ? 1 : (k % 3 == 1) ? 3 : 17;
      offset = (k % 4 == 0) ? 1ns : (k % 4 == 1) ? 250ns : (k % 4 == 2) ? 500ns : 999ns;
      name = $sformatf("fault of %0d period%s in the %s, %0d ns after an edge", length,
                       length == 1 ? "" : "s", cut_states[k], offset);
      cut_settings(40 + k);
      fork
        pulse_trig();
        record(cuts[k] + length + ABORT_DIS + 5);
        async_fault(name, cuts[k] - 2, offset, length);
      join
      expect_cut(name, cuts[k], "I", length + ABORT_DIS);
      wait_idle();
      expect_held_then_settle(name, 40);
    end

    // a fault in idle with the gate open, then one with the gate held
    fork
      record(10 + 3 + ABORT_DIS + 10);
      async_fault("fault in idle", 10, 600ns, 3);
    join
    runs = 0; push("I", 12); push("D", 3 + ABORT_DIS); push("H", 1);
    compare("fault of 3 periods in idle");
    wait_idle();
    fork
      record(10 + 1 + ABORT_DIS + 10);
      async_fault("fault in idle with the gate held", 10, 1ns, 1);
    join
    runs = 0; push("H", 12); push("D", 1 + ABORT_DIS); push("H", 1);
    compare("fault of 1 period in idle with the gate held");
    wait_idle();

    // a fault held high keeps the gate on and the sequencer in its discharge for as long as
    // it lasts, longer than ABORT_DIS, with trigs ignored during it and after it
    cut_settings(50);
    fork
      pulse_trig();
      record(30 + 40000 + ABORT_DIS + 10);
      async_fault("fault held high", 28, 999ns, 40000);
      begin repeat (150) @(negedge clk); pulse_trig(); end
      begin repeat (30 + 40000 + 20) @(negedge clk); pulse_trig(); end
    join
    expect_cut("fault held high over 40000 periods from the first phase", 30, "H",
               40000 + ABORT_DIS);
    wait_idle();
    expect_held_then_settle("fault held high", 40);

    // a fault sampled first at the trig's edge: the pulse starts, and is cut at once
    cut_settings(51);
    fork
      pulse_trig();
      record(3 + ABORT_DIS + 5);
      hold_fault(1, 1);
    join
    expect_cut("fault sampled first at the trig's edge", 2, "I", 1 + ABORT_DIS);
    wait_idle();

    // A reset while a fault is high: the synchroniser clears, and the fault acts again after
    // the release. The fault is sampled at edges 2 to 106, so it shows from sample 4; the reset
    // falls between edges 5 and 6 and rises before edge 7, and the fault is last seen
    // synchronised at edge 108.
    fork
      record(108 + ABORT_DIS + 10);
      begin
        repeat (2) @(negedge clk);
        fault = 1'b1;
        repeat (4) @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (100) @(negedge clk);
        fault = 1'b0;
      end
    join
    runs = 0; push("H", 3); push("D", 108 + ABORT_DIS - 3); push("H", 1);
    compare("reset while a fault is high");
    wait_idle();
    // a fault that falls as a reset is released: the reset cleared the synchroniser, so the
    // reset's discharge alone follows
    @(negedge clk) fault = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk) begin rst_n = 1'b1; fault = 1'b0; end
    fork
      check_reset_discharge("fault falling at a reset's release", 0, RESET_DIS);
      check_reset_discharge("fault falling at a reset's release", 1, S_RESET_DIS);
    join
    wait_idle();

    // A reset in every state: the discharge of RESET_DIS from the release, the gate held
    // after it, and the next pulse settled.
    for (int k = 0; k < 8; k++) begin
      string name;
      name = $sformatf("reset in the %s", cut_states[k]);
      cut_settings(60 - k);
      fork
        pulse_trig();
        record(cuts[k]);
        begin
          repeat (cuts[k]) @(negedge clk);
          rst_n = 1'b0;
          #1;
          if (!(dis === 1'b1 && cath === 1'b0 && anod === 1'b0 && rng === 1'b0))
            fail($sformatf("%s did not force discharge and full range at once", name));
          @(negedge clk) rst_n = 1'b1;
        end
      join
      expect_cut(name, cuts[k] - 1, k == 0 ? "H" : "I", 0);
      fork
        check_reset_discharge(name, 0, RESET_DIS);
        check_reset_discharge(name, 1, S_RESET_DIS);
      join
      wait_idle();
      // the reset clears the code: the next pulse settles
      expect_held_then_settle(name, 40);
    end

    // The second instance: an abort, a fault and a reset give its own fixed discharges. Both
    // instances run the same lines; the product instance is busy through the short one's
    // second pulse, so it ignores that trig.
    sel = 1;
    wait_idle(1);
    cut_settings(61);
    fork pulse_trig(); record(200); join
    expect_pulse("short instance: whole pulse", 1, 0, 20, 30, 10, 40, "I", "I");
    wait_idle(1);
    cut_settings(62);
    fork
      pulse_trig();
      record(25 + S_ABORT_DIS + 5);
      pulse_abort(25);
    join
    expect_cut("short instance: abort in the first phase", 25, "I", S_ABORT_DIS);
    wait_idle(1);
    fork
      pulse_trig();
      record(55 + 2 + S_ABORT_DIS + 5);
      async_fault("short instance: fault in the gap", 53, 250ns, 2);
    join
    expect_cut("short instance: fault of 2 periods in the gap", 55, "H", 2 + S_ABORT_DIS);
    wait_idle(1);
    wait_idle(0);
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    fork
      check_reset_discharge("reset beside the short instance", 0, RESET_DIS);
      check_reset_discharge("reset of the short instance", 1, S_RESET_DIS);
    join
    sel = 0;

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // a bench that hangs prints its figures and fails
  initial begin
    #(3000000 * PERIOD);
    fail("bench timed out");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
