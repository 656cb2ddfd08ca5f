// ----------------------------------------------------------------------------
// kapsi_seq.sv   biphasic pulse sequencer, vcore domain
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module kapsi_seq #(
  parameter int unsigned COUNT_BITS      = 11,
  parameter int unsigned DEFAULT_SETTLE  = 300,
  parameter int unsigned DEFAULT_PHASE   = 200,
  parameter int unsigned DEFAULT_GAP     = 50,
  parameter int unsigned DEFAULT_DIS     = 1000,
  parameter int unsigned MAX_PHASE       = 1000,
  parameter int unsigned ABORT_PASSES    = 3
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  trig,
  input  logic                  abort,
  input  logic                  anodic_first,
  input  logic                  dis_hold,
  input  logic [5:0]            code_in,
  input  logic                  rng_in,
  input  logic [COUNT_BITS-1:0] t_settle,
  input  logic [COUNT_BITS-1:0] t_phase,
  input  logic [COUNT_BITS-1:0] t_gap,
  input  logic [COUNT_BITS-1:0] t_dis,
  output logic [5:0]            code,
  output logic                  rng,
  output logic                  cath,
  output logic                  anod,
  output logic                  dis,
  output logic                  busy
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    SETTLE = 3'd1,
    FIRST  = 3'd2,
    GAP    = 3'd3,
    SECOND = 3'd4,
    DISCH  = 3'd5
  } state_t;

  localparam int unsigned PASS_BITS = $clog2(ABORT_PASSES + 1);

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [PASS_BITS-1:0]  passes;
  logic                  trig_seen;
  logic                  code_valid;

  // settings of the running pulse
  logic                  anodic_first_q;
  logic                  dis_hold_q;
  logic [COUNT_BITS-1:0] t_settle_q;
  logic [COUNT_BITS-1:0] t_phase_q;
  logic [COUNT_BITS-1:0] t_gap_q;
  logic [COUNT_BITS-1:0] t_dis_q;

  wire trig_rise = trig & ~trig_seen;
  wire last      = (count <= 1);

  // An abort at the end of the first phase or in the gap leaves the whole phase on the double
  // layer: 20.1 nC at code 63 and 200 us, 20.1 mV on 1 uF. Its time constant, (10 kOhm +
  // gate) x 1 uF, is about 10.6 ms, so one 1 ms discharge leaves 18.3 mV (19.2 mV at +5 % full
  // scale) against the 20 mV limit. After an abort or reset the discharge therefore runs
  // ABORT_PASSES times: three 1 ms passes leave 15.1 mV (15.9 mV). A whole pulse runs it once.
  wire [PASS_BITS-1:0] extra_passes = PASS_BITS'(ABORT_PASSES - 1);

  // A longer phase is taken as MAX_PHASE, which stays below the watchdog's limit in kapsi_guard.
  wire [COUNT_BITS-1:0] t_phase_cap = (t_phase > COUNT_BITS'(MAX_PHASE)) ? COUNT_BITS'(MAX_PHASE)
                                                                         : t_phase;

  // Every setting is latched with the code at an accepted trig, so that a value written for the
  // next pulse while this one runs cannot change its order, lengths, range or idle discharge.
  // A new code or range moves the references, so either one gets the counted settle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= DISCH;
      count          <= COUNT_BITS'(DEFAULT_DIS);
      passes         <= extra_passes;
      trig_seen      <= 1'b1;
      code_valid     <= 1'b0;
      code           <= 6'd0;
      rng            <= 1'b0;
      anodic_first_q <= 1'b0;
      dis_hold_q     <= 1'b1;
      t_settle_q     <= COUNT_BITS'(DEFAULT_SETTLE);
      t_phase_q      <= COUNT_BITS'(DEFAULT_PHASE);
      t_gap_q        <= COUNT_BITS'(DEFAULT_GAP);
      t_dis_q        <= COUNT_BITS'(DEFAULT_DIS);
    end else begin
      trig_seen <= trig;

      if (abort && state != IDLE && state != DISCH) begin
        state  <= DISCH;
        count  <= t_dis_q;
        passes <= extra_passes;
      end else begin
        case (state)
          IDLE: begin
            if (trig_rise) begin
              code           <= code_in;
              rng            <= rng_in;
              code_valid     <= 1'b1;
              anodic_first_q <= anodic_first;
              dis_hold_q     <= dis_hold;
              t_settle_q     <= t_settle;
              t_phase_q      <= t_phase_cap;
              t_gap_q        <= t_gap;
              t_dis_q        <= t_dis;
              if (!code_valid || code_in != code || rng_in != rng) begin
                state <= SETTLE;
                count <= t_settle;
              end else begin
                state <= FIRST;
                count <= t_phase_cap;
              end
            end
          end

          SETTLE: if (last) begin
            state <= FIRST;
            count <= t_phase_q;
          end else begin
            count <= count - 1'b1;
          end

          FIRST: if (last) begin
            state <= GAP;
            count <= t_gap_q;
          end else begin
            count <= count - 1'b1;
          end

          GAP: if (last) begin
            state <= SECOND;
            count <= t_phase_q;
          end else begin
            count <= count - 1'b1;
          end

          SECOND: if (last) begin
            state  <= DISCH;
            count  <= t_dis_q;
            passes <= '0;
          end else begin
            count <= count - 1'b1;
          end

          DISCH: if (last && passes != 0) begin
            count  <= t_dis_q;
            passes <= passes - 1'b1;
          end else if (last) begin
            state <= IDLE;
            count <= '0;
          end else begin
            count <= count - 1'b1;
          end

          default: begin
            state  <= DISCH;
            count  <= t_dis_q;
            passes <= extra_passes;
          end
        endcase
      end
    end
  end

  // registered outputs, so that the level shifters never see a decode glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cath <= 1'b0;
      anod <= 1'b0;
      dis  <= 1'b1;
      busy <= 1'b1;
    end else begin
      cath <= (state == FIRST  && !anodic_first_q) || (state == SECOND &&  anodic_first_q);
      anod <= (state == FIRST  &&  anodic_first_q) || (state == SECOND && !anodic_first_q);
      dis  <= (state == DISCH) || (state == IDLE && dis_hold_q);
      busy <= (state != IDLE);
    end
  end

endmodule
