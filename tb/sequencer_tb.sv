// Self-checking bench of the test sequencer, with a tester and a behavioural channel.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real CYCLE_NS = 20.0;
  localparam real PERIOD_NS = 1000.0;
  localparam real THRESHOLD_UV = 170.0;
  localparam real NOISE_UV = 60.0;
  localparam real SETTLE_NS = 1500.0;      // the pins settle this long after the tester's last move
  localparam real DOUT_DELAY_NS = 1.0;     // latch delay after STROBE's fall
  localparam real BINOMIAL_SIGMAS = 4.0;
  localparam int CYCLES_PER_PERIOD = 50;
  localparam int MAX_CYCLES = 400000;
  localparam int MAX_PERIODS = 8000;
  localparam int MAX_LEVELS = 64;
  localparam int MAX_MESSAGES = 40;

  // ports
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        PERIOD = 1'b0;
  logic        START = 1'b0;
  logic [7:0]  LEVELS = '0;
  logic [11:0] CONVERSIONS = '0;
  logic        LEVEL_READY = 1'b0;
  logic        DOUT = 1'b0;
  wire         LEVEL_REQ;
  wire  [7:0]  LEVEL;
  wire         INJ;
  wire         ISTEP;
  wire  [11:0] COUNT;
  wire         COUNT_VALID;
  wire         BUSY;
  wire         DONE;

  test_sequencer dut (
      .CLK(CLK), .RST_N(RST_N), .PERIOD(PERIOD), .START(START), .LEVELS(LEVELS),
      .CONVERSIONS(CONVERSIONS), .LEVEL_REQ(LEVEL_REQ), .LEVEL(LEVEL), .LEVEL_READY(LEVEL_READY),
      .INJ(INJ), .ISTEP(ISTEP), .DOUT(DOUT), .COUNT(COUNT), .COUNT_VALID(COUNT_VALID), .BUSY(BUSY),
      .DONE(DONE)
  );

  int failures = 0;
  int messages = 0;

  task automatic fail(input string message);
    failures++;
    if (messages < MAX_MESSAGES) $display("FAIL at %0.3f ns: %s", $realtime, message);
    messages++;
  endtask

  task automatic finish_run();
    $display("failures = %0d", failures);
    $finish;
  endtask

  function automatic int period_of(input real t);
    return int'($floor(t / PERIOD_NS));
  endfunction

  function automatic real in_period(input real t);
    return t - PERIOD_NS * $floor(t / PERIOD_NS);
  endfunction

  function automatic bit on_grid(input real t);
    longint picoseconds;
    picoseconds = longint'(t * 1000.0);
    return picoseconds % 20000 == 0;
  endfunction

  // noise
  int noise_seed = 20261;

  function automatic real uniform();
    int draw;
    draw = $random(noise_seed);
    return ((draw & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * 3.14159265358979 * uniform());
  endfunction

  // erf by Abramowitz and Stegun 7.1.26, within 1.5e-7
  function automatic real phi(input real x);
    real z, t, erf;
    z = (x < 0 ? -x : x) / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.3275911 * z);
    erf = 1.0 - t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 +
          t * 1.061405429)))) * $exp(-z * z);
    return x < 0 ? 0.5 * (1.0 - erf) : 0.5 * (1.0 + erf);
  endfunction

  // clock and period strobe
  int cycles = 0;

  always begin
    #(CYCLE_NS / 2) CLK = 1'b0;
    #(CYCLE_NS / 2) CLK = 1'b1;
  end

  always @(posedge CLK) begin
    cycles <= cycles + 1;
    PERIOD <= in_period($realtime) == 0.0;
    if (cycles >= MAX_CYCLES) begin
      fail($sformatf("time-out after %0d cycles", cycles));
      finish_run();
    end
  end

  // tester
  // It answers each request after a varying delay off the clock grid, half the time as soon as its pins
  // have moved. The pins then settle up to 1.5 us after LEVEL_READY, which the margin period must absorb,
  // since the first counted conversion starts at least 2.02 us after LEVEL_READY.
  real tester_table [0:255];
  real pins_uv = 0.0;
  real pins_moved_ns = -1.0e9;
  int  tester_seed = 7;

  function automatic real tester_delay(input real shortest, input real longest);
    int draw;
    draw = $random(tester_seed);
    return shortest + (longest - shortest) * ((draw & 32'hffff) / 65535.0) + 0.137;
  endfunction

  always begin
    @(posedge LEVEL_REQ);
    #(tester_delay(30.0, 700.0));
    if (LEVEL_REQ) begin
      pins_uv = -500.0;
      pins_moved_ns = $realtime;
      #(tester_delay(20.0, 200.0));
      pins_uv = tester_table[LEVEL];
      pins_moved_ns = $realtime;
    end
    if ($random(tester_seed) & 1) #(tester_delay(0.0, 2500.0));
    LEVEL_READY = 1'b1;
    if (LEVEL_REQ) @(negedge LEVEL_REQ);
    #(tester_delay(10.0, 300.0));
    LEVEL_READY = 1'b0;
  end

  // channel
  // Conversion k runs from its reset at 40 ns to the end of SHS at 940 ns of period k. A jot is
  // latched when ISTEP rises at 480 ns after having returned low inside that period's reset, and a
  // conversion is corrupted (it gives the opposite bit) when INJ changed since the end of the last
  // one, when ISTEP fell outside a reset, or when the pins move while INJ is high.
  bit  jot_latched [0:MAX_PERIODS-1];
  real jot_uv [0:MAX_PERIODS-1];
  bit  corrupted [0:MAX_PERIODS-1];
  bit  inj_at_release [0:MAX_PERIODS-1];
  bit  istep_low_at_release [0:MAX_PERIODS-1];
  bit  decided [0:MAX_PERIODS-1];
  bit  decision [0:MAX_PERIODS-1];
  bit  on_dout [0:MAX_PERIODS-1];
  bit  clean [0:MAX_PERIODS-1];

  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  task automatic corrupt(input int k);
    if (k >= 0 && k < MAX_PERIODS) corrupted[k] = 1'b1;
  endtask

  initial begin : channel
    real base, noise;
    bit truth;
    for (int k = 0; k < MAX_PERIODS; k++) begin
      base = k * PERIOD_NS;

      wait_until(base + 159.5);
      inj_at_release[k] = INJ;
      istep_low_at_release[k] = !ISTEP;

      // DOUT is unknown for a nanosecond either side of STROBE's fall, where a register could take either value
      wait_until(base + 860.0 - DOUT_DELAY_NS);
      if (k > 0 && decided[k-1]) DOUT = 1'bx;
      wait_until(base + 860.0 + DOUT_DELAY_NS);
      if (k > 0 && decided[k-1]) begin
        DOUT = decision[k-1];
        on_dout[k-1] = 1'b1;
      end

      wait_until(base + 941.0);
      if ((inj_at_release[k] || INJ) && pins_moved_ns + SETTLE_NS > base + 40.0) corrupt(k);
      noise = NOISE_UV * gaussian();
      truth = (jot_latched[k] ? jot_uv[k] : 0.0) + noise > THRESHOLD_UV;
      decision[k] = corrupted[k] ? !truth : truth;
      decided[k] = 1'b1;
      clean[k] = jot_latched[k] && inj_at_release[k] && !corrupted[k];
    end
  end

  always @(posedge ISTEP) begin
    int k;
    k = period_of($realtime);
    if (RST_N && in_period($realtime) == 480.0 && istep_low_at_release[k]) begin
      jot_latched[k] = 1'b1;
      jot_uv[k] = INJ ? pins_uv : 0.0;
    end
  end

  always @(negedge ISTEP) begin
    real t;
    t = in_period($realtime);
    if (RST_N && t >= 160.0 && t <= 940.0) corrupt(period_of($realtime));
  end

  always @(INJ) begin
    if (RST_N) begin
      if (in_period($realtime) <= 940.0) corrupt(period_of($realtime));
      else corrupt(period_of($realtime) + 1);
    end
  end

  // timing of every output edge
  always @(LEVEL_REQ or LEVEL or INJ or ISTEP or COUNT or COUNT_VALID or BUSY or DONE)
    if (RST_N && !on_grid($realtime)) fail("an output changed off the 20 ns grid");

  always @(INJ) begin
    real t;
    t = in_period($realtime);
    if (RST_N && !(t > 40.0 && t < 160.0)) fail($sformatf("INJ changed at %0.1f ns of a period, outside RST", t));
  end

  always @(posedge ISTEP)
    if (RST_N && in_period($realtime) != 480.0)
      fail($sformatf("ISTEP rose at %0.1f ns of a period", in_period($realtime)));

  always @(negedge ISTEP) begin
    real t;
    t = in_period($realtime);
    if (RST_N && !(t > 40.0 && t < 160.0)) fail($sformatf("ISTEP fell at %0.1f ns of a period, outside RST", t));
  end

  // scoreboard
  int  level_start [0:MAX_LEVELS-1];
  real level_uv [0:MAX_LEVELS-1];
  int  level_conversions [0:MAX_LEVELS-1];
  int  levels_started = 0;
  int  levels_reported = 0;
  int  test_first_level = 0;
  bit  in_test = 1'b0;

  always @(posedge INJ) begin
    if (RST_N && in_test) begin
      if (levels_started >= MAX_LEVELS) begin
        fail("more levels than the bench can hold");
      end else begin
        level_start[levels_started] = period_of($realtime);
        level_uv[levels_started] = tester_table[LEVEL];
        level_conversions[levels_started] = CONVERSIONS;
        levels_started++;
      end
    end
  end

  task automatic check_count(input int index, input int count);
    int first, last, expected;
    real p, mean, bound;
    if (index >= levels_started) begin
      fail("COUNT_VALID with no level injected");
    end else begin
      first = level_start[index] + 2;
      last = level_start[index] + level_conversions[index] + 1;
      expected = 0;
      for (int k = first; k <= last; k++) begin
        if (!on_dout[k]) fail($sformatf("level %0d: the jot of period %0d was counted before DOUT held it", index, k));
        if (!clean[k] || jot_uv[k] != level_uv[index])
          fail($sformatf("level %0d: period %0d should have given a clean jot of %0.0f uV", index, k, level_uv[index]));
        expected += decision[k];
      end
      if (count != expected)
        fail($sformatf("level %0d (%0.0f uV): COUNT %0d, the jots gave %0d", index, level_uv[index], count, expected));

      p = phi((level_uv[index] - THRESHOLD_UV) / NOISE_UV);
      mean = level_conversions[index] * p;
      bound = BINOMIAL_SIGMAS * $sqrt(level_conversions[index] * p * (1.0 - p)) + 1.0;
      if (count > mean + bound || count < mean - bound)
        fail($sformatf("level %0d (%0.0f uV): COUNT %0d is outside %0.1f +/- %0.1f", index, level_uv[index], count, mean, bound));
      $display("level %0d: %0.0f uV, COUNT %0d of %0d, expected %0.1f", index, level_uv[index], count, level_conversions[index], mean);
    end
  endtask

  // clocked checks, on the values held through the cycle that ends at this edge
  bit [7:0]  last_level = '0;
  bit        last_valid = 1'b0;
  bit        last_busy = 1'b0;
  bit        last_done = 1'b0;
  int        valid_cycles = 0;

  always @(posedge CLK) begin
    real t;
    t = in_period($realtime - CYCLE_NS);
    if (RST_N) begin
      if ($isunknown({LEVEL_REQ, LEVEL, INJ, ISTEP, COUNT, COUNT_VALID, BUSY, DONE})) fail("an output is X or Z");
      if (ISTEP && t >= 80.0 && t < 160.0) fail($sformatf("ISTEP high at %0.0f ns of a period, in RST", t));
      if (ISTEP && LEVEL_REQ) fail("ISTEP high while LEVEL_REQ is high");
      if (LEVEL != last_level && !LEVEL_REQ && in_test) fail("LEVEL changed while LEVEL_REQ is low");
      if (BUSY && DONE) fail("BUSY and DONE both high");
      if (COUNT_VALID) valid_cycles++;
      if (COUNT_VALID && !last_valid) begin
        check_count(levels_reported, COUNT);
        levels_reported++;
      end
      if (!COUNT_VALID && last_valid) begin
        if (valid_cycles != CYCLES_PER_PERIOD)
          fail($sformatf("COUNT_VALID was high for %0d cycles", valid_cycles));
        valid_cycles = 0;
      end
      if (DONE && !last_done) begin
        if (!last_busy || BUSY) fail("DONE rose without BUSY falling at the same edge");
        if (levels_reported - test_first_level != LEVELS)
          fail($sformatf("DONE after %0d counts, LEVELS is %0d", levels_reported - test_first_level, LEVELS));
      end
      if (!BUSY && last_busy && !DONE) fail("BUSY fell without DONE");
    end
    last_level = LEVEL;
    last_valid = COUNT_VALID;
    last_busy = BUSY;
    last_done = DONE;
  end

  // tests
  // the tester's levels are set in tester_table before each call
  task automatic run_test(input int levels, input int conversions);
    int started;
    LEVELS = levels;
    CONVERSIONS = conversions;
    test_first_level = levels_reported;
    in_test = 1'b1;
    #(tester_delay(100.0, 900.0));
    START = 1'b1;
    started = cycles;
    repeat (3) @(posedge CLK);
    #3.3 START = 1'b0;
    if (levels > 0) begin
      @(posedge CLK);
      while (!BUSY && cycles - started < 10) @(posedge CLK);
      if (!BUSY) fail("BUSY did not rise after START");
      wait (DONE === 1'b1);
    end else begin
      repeat (10) @(posedge CLK);
      if (DONE !== 1'b1) fail("DONE is low 10 cycles after a START with no levels");
    end
    repeat (3 * CYCLES_PER_PERIOD) begin
      @(posedge CLK);
      if (INJ || ISTEP || LEVEL_REQ || BUSY) fail("activity after DONE");
    end
    if (levels_reported - test_first_level != levels)
      fail($sformatf("%0d counts for %0d levels", levels_reported - test_first_level, levels));
    in_test = 1'b0;
  endtask

  initial begin
    #93.7 RST_N = 1'b1;
    repeat (3 * CYCLES_PER_PERIOD) @(posedge CLK);
    if (BUSY || DONE || INJ || ISTEP || LEVEL_REQ || COUNT_VALID) fail("outputs moved before any START");

    // S-curve of five levels, then a level change from the top to zero, then the short cases
    for (int i = 0; i < 5; i++) tester_table[i] = 85.0 * i;
    run_test(5, 400);

    tester_table[0] = 340.0;
    tester_table[1] = 0.0;
    run_test(2, 200);

    tester_table[0] = 255.0;
    tester_table[1] = 85.0;
    tester_table[2] = 340.0;
    run_test(3, 1);

    tester_table[0] = 170.0;
    run_test(1, 0);
    run_test(0, 5);

    if (levels_started != levels_reported)
      fail($sformatf("%0d levels injected, %0d counted", levels_started, levels_reported));
    finish_run();
  end

endmodule
