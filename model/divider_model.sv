// CML divide-by-two and the gated divide-by-16 with its readable stage states.
`timescale 1ps/1fs
module divider_model (
  input  real       frequency,  // oscillator, Hz
  input  wire       div_en,
  input  wire       gate,
  input  wire       byp_sel,
  input  wire       byp_clk,
  output reg        fb_clk,
  output reg  [3:0] div_state
);
  // The I phase is kept in its own cycles, rising edges at whole numbers and falling edges at
  // halves. Gate is sampled on falling edges; the cycle after the first one that sees it high
  // resets the chain to 15 and the rising edge after the next falling edge is the first counted.
  // The first falling edge that sees gate low lets one more rising edge through.
  localparam real NONE = 1e300;
  localparam real EPS = 1e-4;

  real phase;        // I cycles at t0
  real rate;         // I cycles per second
  real t0_s;
  real done;         // phase up to which every edge has been handled
  real reset_at;     // pending reset of the chain
  real armed_first;  // first and last counted edges of the run that the reset starts
  real armed_last;
  real first;        // first and last counted edges of the present run
  real last;
  reg  gate_seen;
  reg  [3:0] state;
  integer start_state;
  event never;

  initial begin
    if (!$value$plusargs("div_start=%d", start_state))
      start_state = 6;
    state = start_state[3:0];
    div_state = state;
    fb_clk = (state < 8);
    phase = 0.25;
    done = phase;
    rate = 0.0;
    t0_s = 0.0;
    reset_at = NONE;
    armed_first = NONE;
    armed_last = NONE;
    first = NONE;
    last = NONE;
    gate_seen = 1'b0;
  end

  function automatic real next_half(input real p);
    next_half = $floor(p + 0.5) + 0.5;
  endfunction

  function automatic real earliest(input real a, input real b);
    earliest = (a < b) ? a : b;
  endfunction

  // fb_clk rises on the edge that brings the count to 0 and falls on the edge to 8.
  function automatic real next_toggle();
    real n;
    if (first == NONE)
      next_toggle = NONE;
    else begin
      if (done < first - EPS)
        n = first;
      else
        n = first + 8.0 * ($floor((done - first + EPS) / 8.0) + 1.0);
      next_toggle = (last == NONE || n <= last + EPS) ? n : NONE;
    end
  endfunction

  function automatic real next_event();
    real stop;
    stop = (first != NONE && last != NONE) ? last : NONE;
    next_event = earliest(earliest(reset_at, next_toggle()), stop);
  endfunction

  task automatic show(input real point);
    integer n;
    n = $rtoi($floor(point - first + EPS));
    state = n % 16;
    div_state = state;
    fb_clk = (state < 8);
  endtask

  // EVENTS
  // Resets, toggles and stops up to the present phase, in phase order. A toggle and a stop on
  // one edge are taken toggle first.
  task automatic catch_up();
    real toggle;
    real stop;
    bit busy;
    busy = 1;
    while (busy) begin
      toggle = next_toggle();
      stop = (first != NONE && last != NONE) ? last : NONE;
      if (reset_at != NONE && reset_at <= phase + EPS && reset_at < earliest(toggle, stop)) begin
        state = 4'd15;
        div_state = state;
        fb_clk = 1'b0;
        done = reset_at;
        first = armed_first;
        last = armed_last;
        if (last != NONE && last < first - EPS) begin
          first = NONE;
          last = NONE;
        end
        reset_at = NONE;
        armed_first = NONE;
        armed_last = NONE;
      end else if (toggle != NONE && toggle <= phase + EPS && toggle <= stop + EPS) begin
        show(toggle);
        done = toggle;
      end else if (stop != NONE && stop <= phase + EPS) begin
        show(stop);
        done = stop;
        first = NONE;
        last = NONE;
      end else
        busy = 0;
    end
    if (done < phase)
      done = phase;
  endtask

  task automatic integrate();
    real now_s;
    now_s = $realtime * 1e-12;
    phase = phase + rate * (now_s - t0_s);
    t0_s = now_s;
  endtask

  task automatic take_gate();
    if (gate === 1'b1 && gate_seen !== 1'b1) begin
      reset_at = next_half(phase) + 1.0;
      armed_first = reset_at + 0.5;
      armed_last = NONE;
    end else if (gate !== 1'b1 && gate_seen === 1'b1) begin
      if (reset_at != NONE)
        armed_last = next_half(phase) + 0.5;
      else if (first != NONE)
        last = next_half(phase) + 0.5;
    end
    gate_seen = gate;
  endtask

  // MAIN LOOP
  // Waits until the next edge that matters, or until the frequency, gate or enables change.
  real next;
  real delay_ps;
  initial begin
    #0;
    forever begin
      integrate();
      catch_up();
      take_gate();
      rate = (div_en === 1'b1 && byp_sel !== 1'b1) ? frequency / 2.0 : 0.0;
      next = next_event();
      delay_ps = (rate > 0.0 && next != NONE) ? (next - phase) / rate * 1e12 : -1.0;
      if (delay_ps >= 0.0 && delay_ps < 1e-3)
        delay_ps = 1e-3;
      fork
        begin
          if (delay_ps >= 0.0)
            #(delay_ps);
          else
            @(never);
        end
        @(frequency or gate or div_en or byp_sel);
        @(posedge byp_clk) if (byp_sel === 1'b1 && div_en === 1'b1) phase = phase + 0.5;
      join_any
      disable fork;
    end
  end
endmodule
