// Offset search that sets the seven comparator trims of sumflash.

`timescale 1ns/1ps

module offset_search (
  input  logic        CLK_CAL,   // 100 MHz
  input  logic        RST_N,
  input  logic        MODE,      // 1 fast, 0 low-power
  input  logic        CLK,       // sample clock, asynchronous to CLK_CAL
  input  logic [6:0]  T,
  output logic        MODEQ,
  output logic        CAL,
  output logic [41:0] TRIM,      // slice k: SIGN at 6k+5, B4..B0 at 6k+4..6k
  output logic        READY,
  output logic        FAULT
);

  localparam int SLICES        = 7;
  localparam int BIAS_WAIT     = 16;  // tails within 2 % after LP to fast take 150 ns
  localparam int SETTLE        = 4;
  localparam int SAMPLES       = 8;
  localparam int CLOCK_TIMEOUT = 16;
  localparam int MAJORITY      = SAMPLES / 2 + 1;

  // CLK is divided by 16, so the toggle holds each level for 8 CLK periods: 20 ns (2 CLK_CAL
  // cycles) at 400 MHz and 80 ns (8 cycles) at 100 MHz. The toggle stays below half the
  // CLK_CAL rate at both, so it cannot alias to a constant. A toggle is seen at least every
  // 9 cycles in low-power mode, so 16 cycles (160 ns) without one mean that CLK has stopped.

  // Sign convention: T[k] = 1 means that comparator k reads positive. SIGN = 1 with a nonzero
  // magnitude corrects a positive offset, so SIGN is the majority polarity at zero trim.
  // A decision is positive for 5 to 8 ones in 8 samples and negative for 0 to 3. A tie of 4
  // sets SIGN = 0 and never keeps a magnitude bit, so a slice that sits at its trip point ends
  // on the smaller code and the residual keeps the original polarity.

  // FAULT rises when the search finds CLK stopped and holds until a search completes. With
  // READY it means that a code ended at full scale. A mode change or reset clears it.

  // Once READY is high the search holds its codes and has nothing to do until MODE changes, so
  // clock gates stop its registers and the CLK divider. Only the MODE synchroniser keeps
  // CLK_CAL, and a mode change opens the gate for the edge that takes it.

  typedef enum logic [2:0] {
    BIAS,       // CAL low, waiting for the bias after a mode change
    CLOCK,      // CAL high, waiting for a running CLK
    SEARCH,     // sign, then B4 down to B0
    CONFIRM,    // one more CLK toggle after the last sample
    DONE
  } state_t;

  // CLOCK GATES

  logic mode_change;
  logic search_clock;    // CLK_CAL while the search runs, and for the edge that takes a mode change
  logic divider_clock;   // CLK until READY

  offset_search_clock_gate search_gate (
    .CK  (CLK_CAL),
    .E   (!READY || mode_change),
    .GCK (search_clock)
  );

  // READY is asynchronous to CLK. An enable that changes at a CLK edge can cut one divider
  // pulse short, which only delays a toggle, and the search waits 16 cycles in BIAS after a mode
  // change before it looks for one.
  offset_search_clock_gate divider_gate (
    .CK  (CLK),
    .E   (!READY),
    .GCK (divider_clock)
  );

  // RESET SYNCHRONISER

  logic [1:0] reset_pipe;
  logic       reset_n;

  // It runs on the search's gated clock: RST_N clears it, and reset_n low clears READY and so
  // opens the gate.
  always_ff @(posedge search_clock or negedge RST_N)
    if (!RST_N) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // CLK DIVIDER

  // The divider is the only register on CLK. Its reset is released asynchronously to CLK,
  // which is harmless because only its toggling is used.
  logic [3:0] divider;

  always_ff @(posedge divider_clock or negedge RST_N)
    if (!RST_N) divider <= '0;
    else        divider <= divider + 4'd1;

  // SYNCHRONISERS

  logic              mode_meta, mode_sync;
  logic              toggle_meta, toggle_sync, toggle_last;
  logic [SLICES-1:0] t_meta, t_sync;

  always_ff @(posedge CLK_CAL or negedge reset_n)
    if (!reset_n) begin
      mode_meta <= 1'b0;
      mode_sync <= 1'b0;
    end else begin
      mode_meta <= MODE;
      mode_sync <= mode_meta;
    end

  // Stopped with the search, these restart with stale contents after a mode change. The toggle
  // stages can then show false toggles in the first three cycles, which only matter if CLK has
  // stopped as well: the search may then leave CLOCK for SEARCH and return with FAULT a few
  // cycles later than from a live watch. The first decision's settling cycles discard the
  // stale samples of T.
  always_ff @(posedge search_clock or negedge reset_n)
    if (!reset_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
      t_meta      <= '0;
      t_sync      <= '0;
    end else begin
      toggle_meta <= divider[3];
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
      t_meta      <= T;
      t_sync      <= t_meta;
    end

  // CLOCK WATCH

  logic       toggle_seen;
  logic       clock_running;
  logic [4:0] clock_timer;   // cycles left before CLK counts as stopped

  assign toggle_seen   = toggle_sync ^ toggle_last;
  assign clock_running = clock_timer != '0;

  // The timer starts at zero, so CLK counts as stopped until its first toggle.
  always_ff @(posedge search_clock or negedge reset_n)
    if (!reset_n)           clock_timer <= '0;
    else if (toggle_seen)   clock_timer <= 5'(CLOCK_TIMEOUT);
    else if (clock_running) clock_timer <= clock_timer - 5'd1;

  // DECISIONS

  logic [SLICES-1:0][3:0] votes;       // ones among the samples so far
  logic [SLICES-1:0][3:0] total;
  logic [SLICES-1:0]      positive;
  logic [SLICES-1:0]      negative;
  logic [SLICES-1:0]      keep;
  logic [SLICES-1:0]      full_scale;
  logic [SLICES-1:0]      sign;
  logic [SLICES-1:0][4:0] magnitude;

  always_comb
    for (int k = 0; k < SLICES; k++) begin
      total[k]      = votes[k] + {3'd0, t_sync[k]};
      positive[k]   = total[k] >= MAJORITY[3:0];
      negative[k]   = total[k] <= SAMPLES[3:0] - MAJORITY[3:0];
      keep[k]       = sign[k] ? positive[k] : negative[k];
      full_scale[k] = &magnitude[k];
    end

  // SEQUENCE

  state_t     state;
  logic [4:0] count;      // bias wait, then the step within a decision
  logic [2:0] decision;   // 5 for the sign, 4 to 0 for B4 to B0
  logic [4:0] trial;

  assign mode_change = mode_sync != MODEQ;
  assign trial       = 5'd1 << decision;

  always_ff @(posedge search_clock or negedge reset_n)
    if (!reset_n) begin
      state     <= BIAS;
      count     <= '0;
      decision  <= '0;
      votes     <= '0;
      sign      <= '0;
      magnitude <= '0;
      MODEQ     <= 1'b0;
      CAL       <= 1'b0;
      READY     <= 1'b0;
      FAULT     <= 1'b0;
    end else if (mode_change) begin
      // READY falls on the same edge as MODEQ, so the analog never runs in a new mode with
      // trims found in the old one.
      state     <= BIAS;
      count     <= '0;
      sign      <= '0;
      magnitude <= '0;
      MODEQ     <= mode_sync;
      CAL       <= 1'b0;
      READY     <= 1'b0;
      FAULT     <= 1'b0;
    end else begin
      case (state)
        BIAS:
          if (count == 5'(BIAS_WAIT - 1)) begin
            CAL   <= 1'b1;
            state <= CLOCK;
          end else begin
            count <= count + 5'd1;
          end

        CLOCK:
          if (clock_running) begin
            state    <= SEARCH;
            count    <= '0;
            decision <= 3'd5;
            votes    <= '0;
          end else begin
            FAULT <= 1'b1;
          end

        SEARCH:
          if (!clock_running) begin
            state     <= CLOCK;
            sign      <= '0;
            magnitude <= '0;
            FAULT     <= 1'b1;
          end else if (count == 5'(SETTLE + SAMPLES - 1)) begin
            for (int k = 0; k < SLICES; k++)
              if (decision == 3'd5) begin
                sign[k]      <= positive[k];
                magnitude[k] <= 5'b10000;
              end else begin
                magnitude[k] <= (keep[k] ? magnitude[k] : magnitude[k] & ~trial) | (trial >> 1);
              end
            count <= '0;
            votes <= '0;
            if (decision == 3'd0) state <= CONFIRM;
            else                  decision <= decision - 3'd1;
          end else begin
            count <= count + 5'd1;
            if (count >= 5'(SETTLE)) votes <= total;
          end

        // A clock that stopped during the last decision would leave its samples stale and
        // not yet timed out. The toggle passes a synchroniser as deep as that of T, so a
        // toggle seen here proves that CLK ran after the last sample.
        CONFIRM:
          if (!clock_running) begin
            state     <= CLOCK;
            sign      <= '0;
            magnitude <= '0;
            FAULT     <= 1'b1;
          end else if (toggle_seen) begin
            state <= DONE;
            CAL   <= 1'b0;
            READY <= 1'b1;
            FAULT <= |full_scale;
          end

        default: ;
      endcase
    end

  // TRIM BUS

  always_comb
    for (int k = 0; k < SLICES; k++)
      TRIM[6*k +: 6] = {sign[k], magnitude[k]};

endmodule


// Clock gate: the enable passes a latch that is open while CK is low, so GCK carries only whole
// CK pulses. The flow maps it to the kit's integrated clock gate through the stock flow's
// OPENROAD_CLKGATE cell.
module offset_search_clock_gate (
  input  logic CK,
  input  logic E,
  output logic GCK
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE gate (
    .CK  (CK),
    .E   (E),
    .GCK (GCK)
  );
`else
  logic enable;

  always_latch
    if (!CK) enable = E;

  assign GCK = CK & enable;
`endif

endmodule
