`timescale 1ns/100ps

module wake_seq_tb;

  // 0: the HOLD written in the RTL; otherwise this HOLD
  parameter int HOLD_SET = 0;
  // architecture bound: wake-up under 500 ns with RDY's 30 ns
  localparam int HOLD_MAX = 17;
  localparam real PERIOD = 20.0;  // 50 MHz

  logic clk = 1'b0;
  logic pd  = 1'b0;
  logic rdy = 1'b1;
  wire  en;

  // DEVICE UNDER TEST
  if (HOLD_SET == 0) begin : g_dut
    wake_seq dut (.clk(clk), .pd(pd), .rdy(rdy), .en(en));
  end else begin : g_dut
    wake_seq #(.HOLD(HOLD_SET)) dut (.clk(clk), .pd(pd), .rdy(rdy), .en(en));
  end

  int hold;
  initial hold = g_dut.dut.HOLD;

  // CLOCK: rising edges at 10 + 20 k ns while running; stimulus sits on a 0.5 ns grid
  bit clk_run = 1'b0;
  initial forever begin
    #(PERIOD / 2);
    if (clk_run || clk) clk = ~clk;
  end

  // COUNTS
  int  failures = 0;
  int  unknown_outputs = 0;
  int  checks = 0;
  int  wakes = 0;
  int  drops = 0;
  int  on_edge = 0;    // releases at the instant of a clock edge
  bit  armed = 1'b0;   // from the first clear on
  bit  done = 1'b0;
  string scenario = "power-on";

  // REFERENCE MODEL, from the architecture (cells and ports, wake_seq): pd = 1 or rdy = 0
  // clears at once; after both release, en rises at the (2 + HOLD)-th rising clk edge and
  // stays high until pd rises or rdy falls. An unknown input counts as a clear.
  wire clr_ref = (pd !== 1'b0) || (rdy !== 1'b1);

  real t_release = -1.0;   // last fall of the clear
  real t_edge    = -1.0;   // last rising clk edge
  int  edges     = 0;      // rising edges strictly after the release
  bit  edge_at_release = 1'b0;  // an edge at the very instant of the release

  always @(negedge clr_ref) begin
    t_release       = $realtime;
    edges           = 0;
    edge_at_release = (t_edge == $realtime);
    if (edge_at_release && armed) on_edge++;
  end

  always @(posedge clk) begin
    t_edge = $realtime;
    if (!clr_ref) begin
      if ($realtime > t_release) edges++;
      else begin
        edge_at_release = 1'b1;
        if (armed) on_edge++;
      end
    end
  end

  // en expected now; an edge that coincides with the release may count or not
  function automatic bit en_expected();
    return !clr_ref && (edges >= hold + 2);
  endfunction

  function automatic bit en_either();
    return !clr_ref && edge_at_release && (edges == hold + 1);
  endfunction

  // CHECKER: en sampled between all events, from the first clear on
  task automatic fail(string what);
    failures++;
    if (failures <= 20)
      $display("FAIL %0.1f ns [%s] %s (en %b, edges %0d, hold %0d)", $realtime, scenario, what,
               en, edges, hold);
  endtask

  initial begin
    #0.3;
    while (!done) begin
      if (armed) begin
        checks++;
        if (en !== 1'b0 && en !== 1'b1) begin
          unknown_outputs++;
          fail("en unknown");
        end else if (!en_either() && en !== en_expected()) begin
          fail(en ? "en high too early or not cleared" : "en low, expected high");
        end
      end
      #0.5;
    end
  end

  always @(posedge en) if (armed) wakes++;
  always @(negedge en) if (armed) drops++;

  // STIMULUS HELPERS
  task automatic edge_plus(real phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic cycles(int n);
    repeat (n) @(posedge clk);
  endtask

  // from any state, clear by pd, release both at a phase, and wait past the enable
  task automatic settle_enabled();
    edge_plus(4.5);
    pd = 1'b1;
    rdy = 1'b1;
    #30.0;
    pd = 1'b0;
    cycles(hold + 4);
    #2.5;
    if (en !== 1'b1) fail("not enabled after a full count");
  endtask

  task automatic set_clear(string src, bit on);
    if (src == "pd")       pd  = on;
    else if (src == "rdy") rdy = !on;
    else begin
      pd  = on;
      rdy = !on;
    end
  endtask

  // one clear pulse of width w by src
  task automatic pulse(string src, real w);
    set_clear(src, 1'b1);
    #(w);
    set_clear(src, 1'b0);
  endtask

  // RESET TEST: flops start unknown; the first clear must give a known en, with the clock
  // stopped (pd, rdy) or running (both)
  string first_clear;
  int    seed;
  int    random_events;

  task automatic reset_test();
    if (!$value$plusargs("first_clear=%s", first_clear)) first_clear = "pd";
    scenario = {"reset by ", first_clear, first_clear == "both" ? ", clock running" : ", clock stopped"};
    clk_run = (first_clear == "both");
    #20.5;
    set_clear(first_clear, 1'b1);
    armed = 1'b1;
    #50.0;
    clk_run = 1'b1;
    cycles(3);
    #3.5;
    set_clear(first_clear, 1'b0);
    cycles(hold + 4);
    #1.5;
    if (en !== 1'b1) fail("not enabled after the first release");
  endtask

  // DIRECTED CASES
  task automatic release_orders();
    scenario = "pd falls after rdy rises";
    settle_enabled();
    edge_plus(2.5);  pd = 1'b1;
    cycles(2); #1.5; rdy = 1'b0;
    cycles(2); #7.5; pd = 1'b0;
    cycles(hold + 6); #3.5; rdy = 1'b1;
    cycles(hold + 4);

    scenario = "rdy rises after pd falls";
    edge_plus(6.5);  rdy = 1'b0;
    cycles(1); #2.5; pd = 1'b1;
    cycles(3); #0.5; rdy = 1'b1;
    cycles(hold + 6); #9.5; pd = 1'b0;
    cycles(hold + 4);

    scenario = "pd and rdy release together";
    edge_plus(11.5); pd = 1'b1; rdy = 1'b0;
    #40.0; pd = 1'b0; rdy = 1'b1;
    cycles(hold + 4);

    scenario = "releases within one cycle, pd first";
    edge_plus(1.5);  pd = 1'b1; rdy = 1'b0;
    #40.0; pd = 1'b0; #5.0; rdy = 1'b1;
    cycles(hold + 4);

    scenario = "releases within one cycle, rdy first";
    edge_plus(14.5); pd = 1'b1; rdy = 1'b0;
    #40.0; rdy = 1'b1; #8.0; pd = 1'b0;
    cycles(hold + 4);

    scenario = "releases across the synchroniser, rdy late";
    edge_plus(3.5);  pd = 1'b1; rdy = 1'b0;
    #40.0; pd = 1'b0; cycles(1); #1.0; rdy = 1'b1;
    cycles(hold + 4);
  endtask

  // a clear of 30 ns at each stage of the count: synchroniser, counter, just enabled
  task automatic clear_each_stage();
    int stages[7];
    stages = '{1, 2, 3, hold / 2 + 2, hold + 1, hold + 2, hold + 3};
    foreach (stages[i]) begin
      for (int j = 0; j < 2; j++) begin
        string src;
        src = j == 0 ? "pd" : "rdy";
        scenario = $sformatf("%s clear after edge %0d of the count", src, stages[i]);
        settle_enabled();
        edge_plus(5.5); pulse(src, 2.0);   // start a count
        cycles(stages[i]); #4.5;
        pulse(src, 30.0);
        cycles(hold + 4);
      end
    end
  endtask

  // a clear shorter than a clock cycle must restart the whole count (design review, R8)
  task automatic short_pulses();
    real widths[5] = '{0.5, 2.0, 5.0, 10.0, 19.5};
    real phases[4] = '{0.5, 7.5, 15.5, 19.5};
    foreach (widths[w]) foreach (phases[p]) for (int k = 0; k < 2; k++) begin
      for (int s = 0; s < 2; s++) begin
        string src;
        src = s == 0 ? "pd" : "rdy";
        settle_enabled();
        if (k == 1) begin
          // mid-count
          edge_plus(5.5); pulse(src, 1.0);
          cycles(hold / 2 + 2);
        end
        scenario = $sformatf("%s pulse %0.1f ns at phase %0.1f, %s", src, widths[w], phases[p],
                             k == 0 ? "enabled" : "mid-count");
        edge_plus(phases[p]);
        pulse(src, widths[w]);
        cycles(hold + 4);
      end
    end
  endtask

  task automatic pulse_trains();
    scenario = "pd train, 5 ns every 17 ns for 100 ns";
    settle_enabled();
    edge_plus(2.5);
    repeat (6) begin pulse("pd", 5.0); #12.0; end
    cycles(hold + 4);

    scenario = "rdy train, 3 ns every 13 ns";
    settle_enabled();
    edge_plus(9.5);
    repeat (8) begin pulse("rdy", 3.0); #10.0; end
    cycles(hold + 4);

    scenario = "pd and rdy pulses interleaved";
    settle_enabled();
    edge_plus(12.5);
    repeat (5) begin pulse("pd", 4.0); #3.0; pulse("rdy", 6.0); #9.0; end
    cycles(hold + 4);
  endtask

  // releases at the very instant of a clock edge: either that edge counts or the next one
  task automatic edge_coincident();
    for (int i = 0; i < 3; i++) begin
      string src;
      src = i == 0 ? "pd" : (i == 1 ? "rdy" : "both");
      scenario = {src, " released on a clock edge"};
      settle_enabled();
      edge_plus(4.5); set_clear(src, 1'b1);
      @(posedge clk); set_clear(src, 1'b0);
      cycles(hold + 4);
      scenario = {src, " raised on a clock edge while enabled"};
      @(posedge clk); set_clear(src, 1'b1);
      #0.5; set_clear(src, 1'b0);
      cycles(hold + 4);
    end
  endtask

  // RANDOM SEQUENCE, fixed seed: each step moves pd or rdy after a short, a counting or a
  // long wait, on the 0.5 ns grid, so releases fall at every phase, edges included
  task automatic random_sequence();
    int state;
    int n;
    int r;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("events=%d", random_events)) random_events = 3000;
    state = seed;
    scenario = $sformatf("random, seed %0d", seed);
    settle_enabled();
    for (int i = 0; i < random_events; i++) begin
      r = $dist_uniform(state, 0, 99);
      if (r < 40)      n = $dist_uniform(state, 1, 40);                       // under 20 ns
      else if (r < 70) n = $dist_uniform(state, 41, 2 * 20 * (hold + 1));     // inside a count
      else             n = $dist_uniform(state, 2 * 20 * (hold + 2), 2 * 20 * (hold + 8));
      #(0.5 * n);
      // pd high about a third of the time, rdy low about a third
      if ($dist_uniform(state, 0, 1)) pd  = $dist_uniform(state, 0, 99) < 35;
      else                            rdy = $dist_uniform(state, 0, 99) >= 35;
    end
    pd = 1'b0; rdy = 1'b1;
    cycles(hold + 4);
  endtask

  // MAIN
  initial begin
    reset_test();
    release_orders();
    clear_each_stage();
    short_pulses();
    pulse_trains();
    edge_coincident();
    random_sequence();
    #5.0;
    done = 1'b1;
    #1.0;
    // coverage: a bench that never saw the outputs move checked nothing
    if (hold < 1 || hold > HOLD_MAX) fail($sformatf("HOLD %0d outside 1 to %0d", hold, HOLD_MAX));
    if (wakes < 100) fail($sformatf("only %0d enables seen", wakes));
    if (drops < 100) fail($sformatf("only %0d clears of en seen", drops));
    if (checks < 10000) fail($sformatf("only %0d checks", checks));
    if (on_edge < 3) fail($sformatf("only %0d releases on a clock edge", on_edge));
    $display("summary: hold %0d, first clear %s, seed %0d, %0d random events, %0d checks, %0d enables, %0d clears of en, %0d releases on an edge",
             hold, first_clear, seed, random_events, checks, wakes, drops, on_edge);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
