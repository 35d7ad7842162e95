// Start-up, calibration, retry and standby sequence of the loop.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       standby,
  input  logic       manual,
  input  logic       restart,
  input  logic [3:0] band,
  input  logic       search_done,
  input  logic       lock,
  input  logic       loss,
  input  logic       timeout,
  input  logic       held,
  output logic [3:0] state_code,
  output logic       search_run,
  output logic       detect,
  output logic       vco_en,
  output logic       tail_bypass,
  output logic       preset,
  output logic       pump_en,
  output logic       pfd_rst,
  output logic       div_release,
  output logic       cal_fail
);

  typedef enum logic [3:0] {
    OFF, STARTUP, SEARCH, HOLD, ARM, ACQUIRE, LOCKED, PRESET, STANDBY, RESTART, FAIL
  } state_t;

  state_t     state;
  state_t     next;
  logic [6:0] timer;
  logic       fresh;          // band chosen by a search since the last lock or standby
  logic       retried;        // same-band retry used since the last held lock
  logic       researched;     // second search used since the last held lock
  logic       search_after;   // the preset leads to a search, not a retry
  logic       end_band;
  logic       give_up;
  logic       failed;
  logic       take_restart;

  assign state_code = state;
  assign search_run = state == SEARCH;
  assign detect     = state == ACQUIRE || state == LOCKED;

  // RECOVERY
  // An end band gives up at once only when a search at the present reference
  // chose it, because a reference that moved since may need another band.
  assign end_band     = band == 4'd0 || band == 4'd15;
  assign give_up      = (end_band && fresh) || ((retried || end_band) && researched);
  assign failed       = !standby && ((state == ACQUIRE && timeout) || (state == LOCKED && loss));
  assign take_restart = restart && state != OFF && state != STARTUP && state != STANDBY;

  // NEXT STATE
  always_comb begin
    next = state;
    case (state)
      OFF:     if (enable) next = STARTUP;
      STARTUP: if (timer == 7'd0) next = SEARCH;
      SEARCH:  if (search_done) next = HOLD;
      HOLD:    if (standby) next = STANDBY;
               else next = ARM;
      ARM:     if (standby) next = STANDBY;
               else next = ACQUIRE;
      ACQUIRE: if (standby) next = STANDBY;
               else if (failed && give_up) next = FAIL;
               else if (failed) next = PRESET;
               else if (lock) next = LOCKED;
      LOCKED:  if (standby) next = STANDBY;
               else if (failed && give_up) next = FAIL;
               else if (failed) next = PRESET;
      PRESET:  if (timer == 7'd0 && search_after) next = SEARCH;
               else if (timer == 7'd0) next = HOLD;
      STANDBY: if (!standby) next = RESTART;
      RESTART: if (standby) next = STANDBY;
               else if (timer == 7'd0) next = ARM;
      default: ;
    endcase
    if (take_restart) next = PRESET;
    if (!enable) next = OFF;
  end

  // STATE AND FLAGS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      fresh        <= 1'b0;
      retried      <= 1'b0;
      researched   <= 1'b0;
      search_after <= 1'b0;
    end else begin
      state <= next;

      if (next != state)
        case (next)
          STARTUP: timer <= 7'd99;   // 1 us for the bias and the oscillator
          PRESET:  timer <= 7'd31;   // vctrl back to vmid from either end
          RESTART: timer <= 7'd29;   // 0.3 us oscillator restart
          default: timer <= '0;
        endcase
      else if (timer != 7'd0)
        timer <= timer - 7'd1;

      if (failed && !give_up) begin
        search_after <= retried || end_band;
        if (retried || end_band) researched <= 1'b1;
        else                     retried    <= 1'b1;
      end
      if (state == SEARCH && search_done) fresh <= !manual;
      // A lock clears the retry budget only once it has held for 64 windows,
      // because a band just short of the target can pass the four-window test
      // and slip again, which would otherwise retry it forever.
      if (state == ACQUIRE && next == LOCKED) fresh <= 1'b0;
      if (held) begin
        retried    <= 1'b0;
        researched <= 1'b0;
      end
      if (next == STANDBY) fresh <= 1'b0;
      if (take_restart) begin
        retried      <= 1'b0;
        researched   <= 1'b0;
        search_after <= 1'b1;
      end
      if (next == OFF) begin
        fresh        <= 1'b0;
        retried      <= 1'b0;
        researched   <= 1'b0;
        search_after <= 1'b0;
      end
    end

  // OUTPUTS
  // Every output to the analog blocks comes straight from a flop, because a
  // decode glitch on div_release or pfd_rst would reset a divider or the detector.
  // The detector, the dividers and the pump leave reset on one edge, entering
  // ACQUIRE, and the retimer in front of the detector and the dividers passes
  // the release on after the next reference edge. The dividers' reset state
  // puts their first edge one reference period later, so the first comparison
  // pairs it with the following reference edge. HOLD and ARM keep the dividers
  // in reset for two cycles after a search or a retry.
  // The tail bypass is closed in OFF and STARTUP as well as in STANDBY and
  // RESTART. Off, it holds the tail filter in a defined state, and at a cold
  // start the filter's 3.5 us time constant would otherwise hold the tail low
  // through the band search.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      vco_en      <= 1'b0;
      tail_bypass <= 1'b1;
      preset      <= 1'b0;
      pump_en     <= 1'b0;
      pfd_rst     <= 1'b1;
      div_release <= 1'b0;
      cal_fail    <= 1'b0;
    end else begin
      vco_en      <= next != OFF && next != STANDBY;
      tail_bypass <= next == OFF || next == STARTUP || next == STANDBY || next == RESTART;
      pump_en     <= next == ACQUIRE || next == LOCKED;
      pfd_rst     <= !(next == ACQUIRE || next == LOCKED);
      div_release <= next == SEARCH || next == ACQUIRE || next == LOCKED || next == PRESET
                     || next == FAIL;
      cal_fail    <= next == FAIL;

      // Arming keeps the preset as it was, so a standby exit never presets.
      if (next != ARM)
        preset <= next == STARTUP || next == SEARCH || next == HOLD || next == PRESET
                  || next == FAIL;
    end

endmodule
