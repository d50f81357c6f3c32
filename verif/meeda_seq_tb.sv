// Self-checking testbench and reset test for meeda_seq

`timescale 1ns / 1ps

module meeda_seq_tb;

  localparam realtime Period = 125.0;
  localparam realtime Half = Period / 2.0;
  localparam realtime Settle = 0.001;

  // Timing table, in rising clk edges after the synchronised enable
  localparam int CmfbEdge = 3;
  localparam int OpenEdge = CmfbEdge + 2;
  localparam int ReadyEdge = OpenEdge + 8;

  // Longest en high time in the sweep, in clock periods: past ready at the
  // late synchroniser edge, so that en falls at every step of the sequence
  localparam int LastStep = ReadyEdge + 4;

  localparam int PhaseCount = 8;
  localparam int SweepEpisodes = PhaseCount * (LastStep + 1) * PhaseCount + 2 * 2 * (LastStep + 1);

  // Outputs packed as {bias_en, cmfb_en, short_en, ready}
  localparam logic [3:0] Asleep = 4'b0010;

  logic clk;
  logic en;
  wire bias_en;
  wire cmfb_en;
  wire short_en;
  wire ready;

  meeda_seq dut (
      .clk(clk),
      .en(en),
      .bias_en(bias_en),
      .cmfb_en(cmfb_en),
      .short_en(short_en),
      .ready(ready)
  );

  wire [3:0] outputs = {bias_en, cmfb_en, short_en, ready};

  integer seed;
  integer first_seed;
  integer random_episodes;
  integer episodes;
  integer planned_checks;
  integer planned_reset_checks;
  integer checks;
  integer reset_checks;
  integer failures;
  realtime last_event;

  // Phases of en against the clock, ns after a rising edge: at the edge,
  // either side of the falling edge and at it, and next to the following edge
  realtime phases[PhaseCount];
  initial begin
    phases[0] = 0.0;
    phases[1] = 0.01;
    phases[2] = 31.25;
    phases[3] = 62.49;
    phases[4] = 62.5;
    phases[5] = 62.51;
    phases[6] = 93.75;
    phases[7] = 124.99;
  end

  // Reference model
  //
  // edges counts the rising clk edges strictly after en rose. With en rising
  // while clk is low, the first flop of the synchroniser takes the first of
  // them and the second flop the next, so the synchronised enable is edge 2,
  // exactly. With en rising while clk is high, or at the same instant as
  // either clk edge, the clock gate passes a runt pulse (or none) while the
  // first flop leaves reset. That flop may take it or not, so the bench then
  // accepts edge 1 or edge 2 as the synchronised enable, decides which from
  // bias_en at the check after edge 1, and holds the rest of the table to
  // that edge exactly. Nothing else may move by a cycle.
  //
  // en low puts every output at its power-down value at once. If en falls at
  // the same instant as a rising clk edge, a flop may take that edge just
  // before it clears, so there the bench accepts a zero-width pulse on an
  // output as long as it ends at the power-down value.
  integer edges = 0;
  bit early_allowed = 0;
  integer sync_edge = 0;
  realtime en_rise = -1.0;
  realtime en_fall = -1.0;
  realtime clk_rise = -1.0;
  realtime clk_fall = -1.0;

  always @(posedge en) begin
    en_rise = $realtime;
    edges = 0;
    sync_edge = 0;
    early_allowed = (clk !== 1'b0) || clk_rise == $realtime || clk_fall == $realtime;
  end

  always @(negedge en) en_fall = $realtime;

  always @(posedge clk) begin
    clk_rise = $realtime;
    if (en_rise == $realtime) early_allowed = 1;
    else if (en === 1'b1) edges = edges + 1;
  end

  always @(negedge clk) begin
    clk_fall = $realtime;
    if (en_rise == $realtime) early_allowed = 1;
  end

  function automatic logic [3:0] table_outputs(input integer count, input integer sync);
    return {count >= sync, count >= sync + CmfbEdge, !(count >= sync + OpenEdge),
            count >= sync + ReadyEdge};
  endfunction

  // Output transitions between checks
  integer moves[4];
  string names[4];
  initial begin
    foreach (moves[i]) moves[i] = 0;
    names[0] = "ready";
    names[1] = "short_en";
    names[2] = "cmfb_en";
    names[3] = "bias_en";
  end
  always @(bias_en) moves[3] = moves[3] + 1;
  always @(cmfb_en) moves[2] = moves[2] + 1;
  always @(short_en) moves[1] = moves[1] + 1;
  always @(ready) moves[0] = moves[0] + 1;

  // Outputs move only at a clk or en edge, never in between
  always @(outputs)
    if ($realtime != last_event)
      fail($sformatf("outputs %b moved with no clk or en edge", outputs));

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= 20) $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  // Checks, one settle time after every clk or en edge
  logic [3:0] previous = Asleep;
  bit powered = 0;

  always @(clk or en) begin
    realtime edge_time;
    edge_time = $realtime;
    #(Settle);
    check(edge_time);
  end

  task automatic check(input realtime edge_time);
    logic [3:0] expected;
    bit at_en_edge;
    bit fall_race;
    integer limit;

    checks = checks + 1;
    at_en_edge = !powered || en_rise == edge_time || en_fall == edge_time;
    fall_race = en_fall == edge_time && clk_rise == edge_time;

    if (en !== 1'b1) expected = Asleep;
    else begin
      if (sync_edge == 0 && edges >= 1)
        sync_edge = (early_allowed && bias_en === 1'b1) ? 1 : 2;
      expected = table_outputs(edges, sync_edge == 0 ? 2 : sync_edge);
    end

    // Reset test: known outputs at power-up and after every en edge
    if (at_en_edge) begin
      reset_checks = reset_checks + 1;
      if ($isunknown(outputs)) fail($sformatf("unknown or floating output %b after en edge", outputs));
    end

    if (outputs !== expected)
      fail($sformatf("outputs %b, expected %b (en %b, edge %0d, synchronised at %0d)",
                     outputs, expected, en, edges, sync_edge));

    if (powered)
      for (int i = 0; i < 4; i++) begin
        limit = (expected[i] !== previous[i]) ? 1 : 0;
        if (moves[i] != limit && !(fall_race && moves[i] <= 2))
          fail($sformatf("%s moved %0d times, expected %0d", names[i], moves[i], limit));
      end

    for (int i = 0; i < 4; i++) moves[i] = 0;
    previous = expected;
    powered = 1;
  endtask

  // Stimulus
  function automatic integer pick(input integer low, input integer high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic realtime pick_phase();
    if (pick(0, 1)) return phases[pick(0, PhaseCount - 1)];
    return pick(0, 12499) * 0.01;
  endfunction

  task automatic planned(input bit en_edge);
    if ($realtime != last_event) planned_checks = planned_checks + 1;
    if (en_edge) planned_reset_checks = planned_reset_checks + 1;
    last_event = $realtime;
  endtask

  task automatic set_clk(input logic level);
    clk = level;
    planned(0);
  endtask

  task automatic set_en(input logic level);
    en = level;
    planned(1);
  endtask

  // en and a clk edge at the same instant, in either order
  task automatic set_both(input logic clk_level, input logic en_level);
    if (pick(0, 1)) begin
      set_clk(clk_level);
      #0 set_en(en_level);
    end else begin
      set_en(en_level);
      #0 set_clk(clk_level);
    end
  endtask

  // One clock period from a rising edge, with en set to level at offset
  task automatic period_with_en(input realtime offset, input logic level);
    if (offset == 0.0) set_both(1'b1, level);
    else set_clk(1'b1);
    if (offset > 0.0 && offset < Half) begin
      #(offset) set_en(level);
      #(Half - offset);
    end else #(Half);

    if (offset == Half) set_both(1'b0, level);
    else set_clk(1'b0);
    if (offset > Half) begin
      #(offset - Half) set_en(level);
      #(Period - offset);
    end else #(Half);
  endtask

  task automatic periods(input integer count);
    repeat (count) begin
      set_clk(1'b1);
      #(Half) set_clk(1'b0);
      #(Half);
    end
  endtask

  // Clock held at level for a while in power-down, then restarted. en may
  // rise while it is held.
  task automatic stop_clock(input logic level, input realtime hold, input bit wake);
    if (level) set_clk(1'b1);
    if (wake) begin
      #(hold / 2.0) set_en(1'b1);
      #(hold / 2.0);
    end else #(hold);
    if (level) begin
      set_clk(1'b0);
      #(Half);
    end
  endtask

  // Power-down, wake at rise_phase, then en high for steps whole periods
  // before it falls at fall_phase
  task automatic episode(input integer asleep, input integer stop, input bit wake_in_stop,
                         input realtime hold, input realtime rise_phase, input integer steps,
                         input realtime fall_phase);
    periods(asleep);
    if (stop > 0) stop_clock(stop == 2, hold, wake_in_stop);
    if (!(stop > 0 && wake_in_stop)) period_with_en(rise_phase, 1'b1);
    periods(steps);
    period_with_en(fall_phase, 1'b0);
    episodes = episodes + 1;
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed");
    first_seed = seed;
    if (!$value$plusargs("episodes=%d", random_episodes)) $fatal(1, "no +episodes");
    episodes = 0;
    planned_checks = 0;
    planned_reset_checks = 0;
    checks = 0;
    reset_checks = 0;
    failures = 0;
    last_event = -1.0;
    $display("plan seed=%0d sweep=%0d random=%0d", first_seed, SweepEpisodes, random_episodes);

    // Power-up with en low, clk at either level
    clk = pick(0, 1);
    set_en(1'b0);
    #(Period / 4.0);
    if (clk) begin
      set_clk(1'b0);
      #(Half);
    end
    periods(2);

    // Every rise phase, step and fall phase
    foreach (phases[rise])
      for (int steps = 0; steps <= LastStep; steps++)
        foreach (phases[fall]) episode(1, 0, 0, 0.0, phases[rise], steps, phases[fall]);

    // Clock stopped low and high in power-down, en rising after the restart or while stopped
    for (int stop = 1; stop <= 2; stop++)
      for (int wake = 0; wake <= 1; wake++)
        for (int steps = 0; steps <= LastStep; steps++)
          episode(1, stop, wake, 3.0 * Period + 0.37, pick_phase(), steps, pick_phase());

    // Seeded random episodes
    repeat (random_episodes)
      episode(pick(0, 4), pick(0, 2), pick(0, 1), pick(1, 4000) * 1.0, pick_phase(),
              pick(0, 3) == 0 ? pick(LastStep + 1, 40) : pick(0, LastStep), pick_phase());

    periods(2);
    $display("summary seed=%0d episodes=%0d checks=%0d/%0d reset_checks=%0d/%0d failures=%0d",
             first_seed, episodes, checks, planned_checks, reset_checks, planned_reset_checks, failures);
    $finish;
  end

  // Bound by clock periods: no episode runs longer than 100 of them, stop included
  initial begin
    integer budget;
    if ($value$plusargs("episodes=%d", budget)) begin
      #(Period * 100 * (SweepEpisodes + budget + 1));
      $fatal(1, "bench did not finish within its period budget");
    end
  end

endmodule
