// ----------------------------------------------------------------------------
// kapsi_seq_tb.sv   self-checking bench of the pulse sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module kapsi_seq_tb;

  localparam int unsigned COUNT_BITS  = 11;
  localparam time         PERIOD      = 1000ns;
  localparam int unsigned DEFAULT_DIS = 1000;
  localparam int unsigned PASSES      = 3;      // discharge passes after an abort or reset

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b1;
  bit                    reset_seen = 1'b0;
  logic                  trig = 1'b0;
  logic                  abort = 1'b0;
  logic                  anodic_first = 1'b0;
  logic                  dis_hold = 1'b0;
  logic [5:0]            code_in = 6'd0;
  logic                  rng_in = 1'b0;
  logic [COUNT_BITS-1:0] t_settle = 11'd300;
  logic [COUNT_BITS-1:0] t_phase = 11'd200;
  logic [COUNT_BITS-1:0] t_gap = 11'd50;
  logic [COUNT_BITS-1:0] t_dis = 11'd1000;
  logic [5:0]            code;
  logic                  rng;
  logic                  cath;
  logic                  anod;
  logic                  dis;
  logic                  busy;

  int failures = 0;
  int unknown_outputs = 0;

  kapsi_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---- checks on every edge ----

  // The code and range of a running pulse hold from one busy sample to the next; only a reset
  // may clear them.
  logic [6:0] held_settings;
  logic       held_busy = 1'b0;

  always @(posedge clk) begin
    if ((^{code, rng, cath, anod, dis, busy} === 1'bx)) begin
      if (reset_seen) begin
        unknown_outputs++;
        $display("UNKNOWN at %0t: %b %b %b %b %b %b", $time, code, rng, cath, anod, dis, busy);
      end
    end else begin
      if (cath && anod) fail("both phases on");
      if ((cath || anod) && dis) fail("a phase on with the discharge gate");
      if (rst_n && held_busy && busy && {code, rng} !== held_settings)
        fail($sformatf("code or range changed while busy: %b to %b", held_settings,
                       {code, rng}));
    end
    held_settings = {code, rng};
    held_busy     = (busy === 1'b1);
  end

  function automatic void fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endfunction

  // ---- pulse recorder ----
  // One symbol a clock: C cathodic, A anodic, D discharge, I idle with the gate open. Runs are
  // kept as text such as "I301 C200 I50 A200 D1000 I"; the last run is cut by the window.

  function automatic byte symbol();
    if (cath) return "C";
    if (anod) return "A";
    if (dis)  return "D";
    return "I";
  endfunction

  byte   run_sym [0:63];
  int    run_len [0:63];
  int    runs;
  string seen;

  function automatic void push(byte sym, int len);
    if (len <= 0) return;
    if (runs > 0 && run_sym[runs - 1] == sym) run_len[runs - 1] += len;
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

  // ---- reference model of one accepted pulse ----
  // trig is sampled at the next edge and the outputs are registered, so the state before the
  // trig shows for one more sample.

  task automatic expect_pulse(input string name, input bit settle, input bit anodic,
                              input int ns, input int np, input int ng, input int nd,
                              input bit held_before, input bit hold);
    string want;
    runs = 0;
    push(held_before ? "D" : "I", 1);
    if (settle) push("I", ns);
    push(anodic ? "A" : "C", np);
    push("I", ng);
    push(anodic ? "C" : "A", np);
    push("D", nd);
    push(hold ? "D" : "I", 1);
    want = text();
    if (seen != want) fail($sformatf("%s: got \"%s\", expected \"%s\"", name, seen, want));
  endtask

  // The pulse of the cut tests (settle 20, phases 30, gap 10, discharge 40) as recorded from
  // its trig up to sample `samples`, then a discharge of nd samples and idle, or with nd 0 a
  // discharge to the end of the record.
  byte cut_sym [5] = '{"I", "C", "I", "A", "D"};
  int  cut_len [5] = '{20, 30, 10, 30, 40};

  task automatic expect_cut(input string name, input int samples, input bit held_before,
                            input int nd);
    int    left;
    int    length;
    string want;
    runs = 0;
    push(held_before ? "D" : "I", 1);
    left = samples - 1;
    for (int k = 0; k < 5; k++) begin
      length = cut_len[k] < left ? cut_len[k] : left;
      push(cut_sym[k], length);
      left -= length;
    end
    if (nd > 0) begin
      push("D", nd);
      push("I", 1);
    end else begin
      push("D", 1);
    end
    want = text();
    if (seen != want) fail($sformatf("%s: got \"%s\", expected \"%s\"", name, seen, want));
  endtask

  // After a reset is released: busy and the discharge gate for PASSES x DEFAULT_DIS samples,
  // no phase, and the gate held on in idle.
  task automatic check_reset_discharge(input string name);
    int cycles;
    cycles = 0;
    @(posedge clk);
    #1;
    while (busy === 1'b1 && cycles < 2 * PASSES * DEFAULT_DIS) begin
      if (cath !== 1'b0 || anod !== 1'b0 || dis !== 1'b1)
        fail($sformatf("%s: a phase or the gate open in the reset's discharge", name));
      cycles++;
      @(posedge clk);
      #1;
    end
    if (cycles != PASSES * DEFAULT_DIS)
      fail($sformatf("%s: discharge of %0d cycles, expected %0d", name, cycles,
                     PASSES * DEFAULT_DIS));
    if (dis !== 1'b1) fail($sformatf("%s: gate not held on in idle", name));
  endtask

  // clock edges of the cut tests after the trig, and the state that each one cuts
  int    cuts       [8] = '{3, 25, 51, 55, 61, 75, 91, 100};
  string cut_states [8] = '{"settle", "first phase", "first phase's last edge", "gap",
                            "gap's last edge", "second phase", "second phase's last edge",
                            "discharge"};

  task automatic pulse_trig();
    @(negedge clk) trig = 1'b1;
    @(negedge clk) trig = 1'b0;
  endtask

  task automatic wait_idle();
    while (busy !== 1'b0) @(posedge clk);
    repeat (3) @(posedge clk);
  endtask

  // ---- tests ----

  initial begin
    // reset: outputs known at once and the gate on while held
    #(PERIOD / 5) rst_n = 1'b0;
    #1 reset_seen = 1'b1;
    if ((^{code, rng, cath, anod, dis, busy} === 1'bx)) begin
      unknown_outputs++;
      $display("UNKNOWN right after reset: %b %b %b %b %b %b", code, rng, cath, anod, dis, busy);
    end
    #(3 * PERIOD);
    if (!(dis === 1'b1 && cath === 1'b0 && anod === 1'b0)) fail("reset did not force discharge");
    if (rng !== 1'b0) fail("reset did not select the full range");
    @(negedge clk) rst_n = 1'b1;
    check_reset_discharge("reset at start");
    wait_idle();

    // default pulse after reset, code 63: counted settle, cathodic first
    code_in = 6'd63;
    fork pulse_trig(); record(1800); join
    expect_pulse("default", 1, 0, 300, 200, 50, 1000, 1, 0);
    if (code !== 6'd63) fail("code not latched");
    wait_idle();
    if (code !== 6'd63) fail("code not held after the pulse");

    // same code again: no settle
    fork pulse_trig(); record(1500); join
    expect_pulse("same code", 0, 0, 300, 200, 50, 1000, 0, 0);
    wait_idle();

    // anodic first, short counts, new code
    anodic_first = 1'b1; code_in = 6'd1; t_settle = 11'd20; t_phase = 11'd30; t_gap = 11'd7;
    t_dis = 11'd40;
    fork pulse_trig(); record(200); join
    expect_pulse("anodic first", 1, 1, 20, 30, 7, 40, 0, 0);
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
    expect_pulse("settings changed while busy", 1, 0, 20, 30, 10, 40, 0, 0);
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
    expect_pulse("trig while busy", 0, 0, 20, 30, 10, 40, 0, 0);
    wait_idle();

    // held discharge in idle
    dis_hold = 1'b1;
    fork pulse_trig(); record(200); join
    expect_pulse("discharge held", 0, 0, 20, 30, 10, 40, 0, 1);
    wait_idle();
    if (dis !== 1'b1) fail("discharge not held in idle");
    dis_hold = 1'b0;
    fork pulse_trig(); record(200); join
    wait_idle();

    // a new range alone gets the settle, as a new code does
    rng_in = 1'b1;
    fork pulse_trig(); record(200); join
    expect_pulse("low range", 1, 0, 20, 30, 10, 40, 0, 0);
    if (rng !== 1'b1 || code !== 6'd5) fail("range not latched alone");
    wait_idle();
    fork pulse_trig(); record(200); join
    expect_pulse("same range", 0, 0, 20, 30, 10, 40, 0, 0);
    wait_idle();
    rng_in = 1'b0;
    fork pulse_trig(); record(200); join
    expect_pulse("full range", 1, 0, 20, 30, 10, 40, 0, 0);
    if (rng !== 1'b0) fail("full range not latched");
    wait_idle();

    // phase count capped at MAX_PHASE, latched after a settle and loaded straight from idle
    code_in = 6'd20; t_settle = 11'd20; t_phase = 11'd2047; t_gap = 11'd10; t_dis = 11'd40;
    fork pulse_trig(); record(2200); join
    expect_pulse("phase 2047 after a settle", 1, 0, 20, 1000, 10, 40, 0, 0);
    wait_idle();
    fork pulse_trig(); record(2200); join
    expect_pulse("phase 2047 from idle", 0, 0, 20, 1000, 10, 40, 0, 0);
    wait_idle();
    t_phase = 11'd1001;
    fork pulse_trig(); record(2200); join
    expect_pulse("phase 1001", 0, 0, 20, 1000, 10, 40, 0, 0);
    wait_idle();
    t_phase = 11'd999;
    fork pulse_trig(); record(2200); join
    expect_pulse("phase 999", 0, 0, 20, 999, 10, 40, 0, 0);
    wait_idle();

    // Abort and reset in every state and at the last edge of each phase and of the gap: the
    // discharge at once, PASSES times t_dis after an abort and PASSES times DEFAULT_DIS after a
    // reset, never the rest of the pulse. An abort in the discharge changes nothing. Each cut
    // is the clock edge that samples it: the first phase runs over edges 21 to 51, the gap to
    // 61, the second phase to 91.
    for (int stop = 0; stop < 2; stop++) begin
      for (int k = 0; k < 8; k++) begin
        string name;
        name = $sformatf("%s in the %s", stop ? "reset" : "abort", cut_states[k]);
        code_in = 6'(10 + k + 8 * stop); rng_in = 1'b1; anodic_first = 1'b0; dis_hold = 1'b0;
        t_settle = 11'd20; t_phase = 11'd30; t_gap = 11'd10; t_dis = 11'd40;
        if (stop == 0) begin
          fork
            pulse_trig();
            record(cuts[k] + PASSES * 40 + 5);
            begin
              repeat (cuts[k]) @(negedge clk);
              abort = 1'b1;
              @(negedge clk) abort = 1'b0;
            end
          join
          if (cuts[k] > 91) expect_pulse(name, 1, 0, 20, 30, 10, 40, 0, 0);
          else              expect_cut(name, cuts[k], 0, PASSES * 40);
        end else begin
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
          expect_cut(name, cuts[k] - 1, k > 0, 0);
          check_reset_discharge(name);
        end
        wait_idle();
      end
    end

    // a whole pulse after an abort and after a reset: one discharge of t_dis
    code_in = 6'd50;
    fork pulse_trig(); record(200); join
    expect_pulse("whole pulse after a reset", 1, 0, 20, 30, 10, 40, 1, 0);
    wait_idle();
    fork
      pulse_trig();
      record(200);
      begin repeat (40) @(negedge clk); abort = 1'b1; @(negedge clk) abort = 1'b0; end
    join
    wait_idle();
    fork pulse_trig(); record(200); join
    expect_pulse("whole pulse after an abort", 0, 0, 20, 30, 10, 40, 0, 0);
    wait_idle();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
