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
  parameter int unsigned MAX_PHASE       = 1000,   // below the watchdog's limit in kapsi_guard
  parameter int unsigned MAX_GAP         = 1000,   // the first phase waits here with the gate open
  // Discharge after an abort or a fault, whatever t_dis is. The worst charge that any cut can
  // leave is a phase stopped by the watchdog at its upper limit: 2000 us at 100 uA + 5 % =
  // 210 nC, 210 mV on the 1 uF double layer. tau = (10 kOhm + gate 0.62 kOhm + return
  // 0.1 kOhm) x 1 uF = 10.7 ms, so 30 ms leaves 210 mV x exp(-30 / 10.7) = 12.8 mV (20 mV limit).
  parameter int unsigned ABORT_DIS       = 30000,
  // Discharge after a reset, which may cut a pulse anywhere: the same worst case.
  parameter int unsigned RESET_DIS       = 30000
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
  input  logic                  fault,    // the channel's safe-state latch (VDD), asynchronous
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

  // The counter holds the host's counts and the fixed discharges: 15 bits for 30000.
  localparam int unsigned LONG_DIS  = (ABORT_DIS > RESET_DIS) ? ABORT_DIS : RESET_DIS;
  localparam int unsigned DIS_BITS  = $clog2(LONG_DIS + 1);
  localparam int unsigned CNT_BITS  = (DIS_BITS > COUNT_BITS) ? DIS_BITS : COUNT_BITS;

  state_t                state;
  logic [CNT_BITS-1:0]   count;
  logic                  trig_seen;
  logic                  gate_held;     // set by a reset, an abort or a fault, cleared by a trig
  logic                  fault_meta;
  logic                  fault_s;

  // settings of the running pulse
  logic                  anodic_first_q;
  logic                  dis_hold_q;
  logic [COUNT_BITS-1:0] t_settle_q;
  logic [COUNT_BITS-1:0] t_phase_q;
  logic [COUNT_BITS-1:0] t_gap_q;
  logic [COUNT_BITS-1:0] t_dis_q;

  wire trig_rise = trig & ~trig_seen;
  wire last      = (count <= 1);

  // A longer phase is taken as MAX_PHASE and a longer gap as MAX_GAP.
  wire [COUNT_BITS-1:0] t_phase_cap = (t_phase > COUNT_BITS'(MAX_PHASE)) ? COUNT_BITS'(MAX_PHASE)
                                                                         : t_phase;
  wire [COUNT_BITS-1:0] t_gap_cap   = (t_gap > COUNT_BITS'(MAX_GAP)) ? COUNT_BITS'(MAX_GAP)
                                                                     : t_gap;

  // The fault comes from the VDD domain through a level shifter, asynchronous to clk: two
  // flip-flops. The outputs below follow fault_s at once, so that the phases are off two to
  // three clock periods after the fault rises; the state follows at the same edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fault_meta <= 1'b0;
      fault_s    <= 1'b0;
    end else begin
      fault_meta <= fault;
      fault_s    <= fault_meta;
    end
  end

  // Every setting is latched with the code at an accepted trig, so that a value written for the
  // next pulse while this one runs cannot change its order, lengths, range or idle discharge.
  // A new code or range moves the references, so either one gets the counted settle.
  // A reset, an abort or a fault leaves an unknown charge on the electrode: the discharge then
  // runs its fixed length, and the gate stays on in idle until the next accepted trig. That
  // pulse settles first, whatever its code: its first phase never starts at the edge where the
  // held gate opens, and after a reset the references settle. A pulse that ends normally
  // discharges for t_dis, and an abort in IDLE or DISCH changes nothing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= DISCH;
      count          <= CNT_BITS'(RESET_DIS);
      trig_seen      <= 1'b1;
      gate_held      <= 1'b1;
      code           <= 6'd0;
      rng            <= 1'b0;
      anodic_first_q <= 1'b0;
      dis_hold_q     <= 1'b0;
      t_settle_q     <= COUNT_BITS'(DEFAULT_SETTLE);
      t_phase_q      <= COUNT_BITS'(DEFAULT_PHASE);
      t_gap_q        <= COUNT_BITS'(DEFAULT_GAP);
      t_dis_q        <= COUNT_BITS'(DEFAULT_DIS);
    end else begin
      trig_seen <= trig;

      if (fault_s) begin
        // in every state, reloaded while the fault stays: ABORT_DIS after it was last seen
        state     <= DISCH;
        count     <= CNT_BITS'(ABORT_DIS);
        gate_held <= 1'b1;
      end else if (abort && state != IDLE && state != DISCH) begin
        state     <= DISCH;
        count     <= CNT_BITS'(ABORT_DIS);
        gate_held <= 1'b1;
      end else begin
        case (state)
          IDLE: begin
            if (trig_rise) begin
              code           <= code_in;
              rng            <= rng_in;
              gate_held      <= 1'b0;
              anodic_first_q <= anodic_first;
              dis_hold_q     <= dis_hold;
              t_settle_q     <= t_settle;
              t_phase_q      <= t_phase_cap;
              t_gap_q        <= t_gap_cap;
              t_dis_q        <= t_dis;
              if (gate_held || code_in != code || rng_in != rng) begin
                state <= SETTLE;
                count <= CNT_BITS'(t_settle);
              end else begin
                state <= FIRST;
                count <= CNT_BITS'(t_phase_cap);
              end
            end
          end

          SETTLE: if (last) begin
            state <= FIRST;
            count <= CNT_BITS'(t_phase_q);
          end else begin
            count <= count - 1'b1;
          end

          FIRST: if (last) begin
            state <= GAP;
            count <= CNT_BITS'(t_gap_q);
          end else begin
            count <= count - 1'b1;
          end

          GAP: if (last) begin
            state <= SECOND;
            count <= CNT_BITS'(t_phase_q);
          end else begin
            count <= count - 1'b1;
          end

          SECOND: if (last) begin
            state <= DISCH;
            count <= CNT_BITS'(t_dis_q);
          end else begin
            count <= count - 1'b1;
          end

          DISCH: if (last) begin
            state <= IDLE;
            count <= '0;
          end else begin
            count <= count - 1'b1;
          end

          default: begin
            state     <= DISCH;
            count     <= CNT_BITS'(ABORT_DIS);
            gate_held <= 1'b1;
          end
        endcase
      end
    end
  end

  // registered outputs, so that the level shifters never see a decode glitch; the synchronised
  // fault turns the phases off and the gate on one edge before the state shows it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cath <= 1'b0;
      anod <= 1'b0;
      dis  <= 1'b1;
      busy <= 1'b1;
    end else begin
      cath <= !fault_s && ((state == FIRST  && !anodic_first_q) ||
                           (state == SECOND &&  anodic_first_q));
      anod <= !fault_s && ((state == FIRST  &&  anodic_first_q) ||
                           (state == SECOND && !anodic_first_q));
      dis  <= fault_s || (state == DISCH) || (state == IDLE && (dis_hold_q || gate_held));
      busy <= fault_s || (state != IDLE);
    end
  end

endmodule
