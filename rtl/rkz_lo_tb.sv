// rkz_lo bench (Icarus)
// Self-checking. Prints one line per failure ("FAIL <time> ns <part>: <what>"),
// the longest recovery from a forced state ("recovery_max_clk = N") and, last,
// "failures = N". Run: iverilog -g2012 rtl/rkz_lo.sv rtl/rkz_lo_tb.sv; vvp.
`timescale 1ns/1ps
module rkz_lo_tb;
  localparam real TCLK   = 2500.0;           // 400 kHz
  localparam real T_LO   = 8 * TCLK;         // 50 kHz
  localparam real T_CREF = 4 * TCLK;         // 100 kHz
  localparam real WATCHDOG_NS = 5.0e6;       // the whole bench runs 0.67 ms

  logic       clk = 1'b0;
  logic       rstn = 1'b1;
  logic [3:0] ph, phn;
  logic       cref;

  int  failures = 0;
  int  recovery_max = -1;
  real t_evt = -1.0;   // last instant at which an output may change
  bit  mon_on = 0;     // output-change monitor armed
  bit  steady = 0;     // edge-time checks armed
  real t_rise[4], t_cref = -1.0;

  rkz_lo dut (.CLK(clk), .RSTN(rstn), .PH(ph), .PHN(phn), .CREF(cref));

  task automatic fail(input string part, input string what);
    failures++;
    $display("FAIL %0.1f ns %s: %s", $realtime, part, what);
  endtask

  // ---- the 8-state cycle: 0000 0001 0011 0111 1111 1110 1100 1000
  function automatic bit in_cycle(input logic [3:0] s);
    case (s)
      4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111, 4'b1110, 4'b1100, 4'b1000: return 1;
      default: return 0;
    endcase
  endfunction

  // every bit 0 or 1 (Icarus 13's $isunknown reads any concatenation as unknown)
  function automatic bit known(input logic [8:0] v);
    return (^v) !== 1'bx;
  endfunction

  // one CLK period: rising edge half a period in, falling edge at its end
  task automatic cycle();
    #(TCLK / 2);
    t_evt = $realtime;
    clk = 1'b1;
    #(TCLK / 2);
    clk = 1'b0;
  endtask

  // outputs in their reset values, all known
  task automatic check_reset(input string part);
    if (!known({ph, phn, cref}))
      fail(part, $sformatf("unknown output in reset: PH %b PHN %b CREF %b", ph, phn, cref));
    else if (ph !== 4'b0000 || phn !== 4'b1111 || cref !== 1'b0)
      fail(part, $sformatf("outputs not cleared: PH %b PHN %b CREF %b", ph, phn, cref));
  endtask

  // one running sample against the previous one: known, in the cycle, PH[k] is
  // PH[k-1] one CLK later (PH0 the inverse of PH3), PHN the complement, CREF = PH0 ^ PH2
  task automatic check_step(input string part, input logic [3:0] prev);
    if (!known({ph, phn, cref})) begin
      fail(part, $sformatf("unknown output: PH %b PHN %b CREF %b", ph, phn, cref));
      return;
    end
    if (!in_cycle(ph)) fail(part, $sformatf("PH %b is not a state of the cycle", ph));
    if (ph[3:1] !== prev[2:0])
      fail(part, $sformatf("PH %b after %b: PH[3:1] is not PH[2:0] one CLK earlier", ph, prev));
    if (ph[0] !== ~prev[3])
      fail(part, $sformatf("PH %b after %b: PH0 is not the inverse of PH3 one CLK earlier", ph, prev));
    if (phn !== ~ph) fail(part, $sformatf("PHN %b with PH %b", phn, ph));
    if (cref !== (ph[0] ^ ph[2])) fail(part, $sformatf("CREF %b with PH %b", cref, ph));
  endtask

  // n running clocks from state prev, with the duty of each phase and of CREF
  // counted in clocks over every window of 8 (PH: 4 high; CREF: 4 high, no
  // level held over 2 clocks). The window is module-level (Icarus 13 crashes on
  // a queue inside an automatic task).
  logic [3:0] win [0:7];
  logic       cwin [0:7];
  int         nwin;

  task automatic run(input string part, input int n, input logic [3:0] prev);
    int hi, chi;
    logic [3:0] w;
    nwin = 1;
    win[7] = prev;
    cwin[7] = prev[0] ^ prev[2];
    for (int i = 0; i < n; i++) begin
      cycle();
      check_step(part, prev);
      prev = ph;
      for (int j = 0; j < 7; j++) begin
        win[j] = win[j + 1];
        cwin[j] = cwin[j + 1];
      end
      win[7] = ph;
      cwin[7] = cref;
      if (nwin < 8) nwin++;
      if (nwin == 8) begin
        for (int k = 0; k < 4; k++) begin
          hi = 0;
          for (int j = 0; j < 8; j++) begin
            w = win[j];
            hi += w[k];
          end
          if (hi != 4) fail(part, $sformatf("PH%0d high for %0d of the last 8 clocks", k, hi));
        end
        chi = 0;
        for (int j = 0; j < 8; j++) chi += cwin[j];
        if (chi != 4) fail(part, $sformatf("CREF high for %0d of the last 8 clocks", chi));
        for (int j = 2; j < 8; j++)
          if (cwin[j] === cwin[j - 1] && cwin[j - 1] === cwin[j - 2])
            fail(part, "CREF holds a level for more than 2 clocks");
      end
    end
  endtask

  // release RSTN t_in into a period (the period starts as CLK falls; its rising
  // edge is at TCLK / 2): the counter holds for two CLK edges (two flops), then
  // takes its first step 0000 -> 0001 on the third
  task automatic release_reset(input string part, input real t_in);
    int e;
    if (t_in < TCLK / 2) begin
      #(t_in);
      rstn = 1'b1;
      #(TCLK / 2 - t_in);
      t_evt = $realtime;
      clk = 1'b1;
      #(TCLK / 2);
      clk = 1'b0;
      e = 1;
    end else begin
      #(TCLK / 2);
      t_evt = $realtime;
      clk = 1'b1;
      #(t_in - TCLK / 2);
      rstn = 1'b1;
      #(TCLK - t_in);
      clk = 1'b0;
      cycle();
      e = 1;
    end
    forever begin
      if (ph !== 4'b0000 || phn !== 4'b1111 || cref !== 1'b0)
        fail(part, $sformatf("moved at CLK edge %0d after release: PH %b PHN %b CREF %b",
                             e, ph, phn, cref));
      if (e == 2) break;
      cycle();
      e++;
    end
    cycle();
    if (ph !== 4'b0001 || phn !== 4'b1110 || cref !== 1'b1)
      fail(part, $sformatf("PH %b PHN %b CREF %b at the third CLK edge after release, not 0001 1110 1",
                           ph, phn, cref));
  endtask

  // run until PH is s (at most 8 clocks)
  task automatic goto_state(input string part, input logic [3:0] s);
    for (int c = 0; c < 8 && ph !== s; c++) cycle();
    if (ph !== s) fail(part, $sformatf("state %b not reached in 8 clocks", s));
  endtask

  // edge-time checks armed from now, with no earlier edge remembered
  task automatic arm_edges();
    for (int k = 0; k < 4; k++) t_rise[k] = -1.0;
    t_cref = -1.0;
    steady = 1;
  endtask

  // ---- every output changes only at a rising CLK edge, a reset or a forced state
  always @(ph, phn, cref)
    if (mon_on && $realtime != t_evt)
      fail("flop outputs", $sformatf("an output moved %0.1f ns after the last CLK edge",
                                     $realtime - t_evt));

  // ---- edge times while running: 45 deg steps, 50 kHz phases, 100 kHz CREF
  always @(posedge ph[0]) begin
    if (steady && t_rise[0] >= 0 && $realtime - t_rise[0] != T_LO)
      fail("frequency", $sformatf("PH0 period %0.1f ns, not %0.1f (50 kHz)", $realtime - t_rise[0], T_LO));
    t_rise[0] = steady ? $realtime : -1.0;
  end
  for (genvar k = 1; k < 4; k++) begin : g_rise
    always @(posedge ph[k]) begin
      if (steady && t_rise[k - 1] >= 0 && $realtime - t_rise[k - 1] != TCLK)
        fail("45 deg steps", $sformatf("PH%0d rises %0.1f ns after PH%0d, not %0.1f (45 deg of 50 kHz)",
                                       k, $realtime - t_rise[k - 1], k - 1, TCLK));
      t_rise[k] = steady ? $realtime : -1.0;
    end
  end
  always @(posedge cref) begin
    if (steady && t_cref >= 0 && $realtime - t_cref != T_CREF)
      fail("CREF", $sformatf("CREF period %0.1f ns, not %0.1f (100 kHz)", $realtime - t_cref, T_CREF));
    t_cref = steady ? $realtime : -1.0;
  end

  // ---- a hung run ends here
  initial begin
    #(WATCHDOG_NS);
    fail("watchdog", "the bench did not finish");
    $display("recovery_max_clk = %0d", recovery_max);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    int rec;
    for (int k = 0; k < 4; k++) t_rise[k] = -1.0;

    // 1. reset asserted with CLK stopped: the outputs clear without a clock edge
    #100;
    t_evt = $realtime;
    rstn = 1'b0;
    #100;
    check_reset("reset at power-up");
    mon_on = 1;
    repeat (3) begin
      cycle();
      check_reset("reset held, CLK running");
    end

    // 2. release through two flops (CLK low, 550 ns before an edge), then four
    //    LO periods in order
    arm_edges();
    release_reset("first release", 700.0);
    run("running", 32, 4'b0001);

    // 3. reset asserted between CLK edges: with CLK high in state 0011 (CREF
    //    high), released with CLK high; with CLK low in state 1111 (PH all high,
    //    PHN all low), released 1 ns before an edge
    steady = 0;
    goto_state("reset with CLK high", 4'b0001);
    #(TCLK / 2);
    t_evt = $realtime;
    clk = 1'b1;
    #(TCLK / 8);
    if (ph !== 4'b0011 || cref !== 1'b1)
      fail("reset with CLK high", $sformatf("PH %b CREF %b before the reset, not 0011 1", ph, cref));
    t_evt = $realtime;
    rstn = 1'b0;
    #1;
    check_reset("reset with CLK high");
    #(TCLK / 2 - TCLK / 8 - 1);
    clk = 1'b0;
    repeat (2) begin
      cycle();
      check_reset("reset held");
    end
    arm_edges();
    release_reset("release with CLK high", TCLK * 3 / 4);
    run("running after release with CLK high", 16, 4'b0001);

    steady = 0;
    goto_state("reset with CLK low", 4'b1111);
    #(TCLK / 4);
    t_evt = $realtime;
    rstn = 1'b0;
    #1;
    check_reset("reset with CLK low");
    #(TCLK / 4 - 1);
    t_evt = $realtime;
    clk = 1'b1;
    #(TCLK / 2);
    clk = 1'b0;
    check_reset("reset held");
    cycle();
    check_reset("reset held");
    arm_edges();
    release_reset("release 1 ns before an edge", TCLK / 2 - 1);
    run("running after release before an edge", 16, 4'b0001);

    // 4. each of the 16 states forced into the counter with CLK low: it must join
    //    the cycle within 8 clocks and then run in order for an LO period
    steady = 0;
    for (int s = 0; s < 16; s++) begin
      string part;
      logic [3:0] prev;
      part = $sformatf("recovery from %b", s[3:0]);
      #(TCLK / 4);
      t_evt = $realtime;
      dut.PH = s[3:0];              // deposited: the counter's next edge moves it on
      #(TCLK * 3 / 4);
      if (ph !== s[3:0]) fail(part, $sformatf("the forced state did not take (PH %b)", ph));
      rec = -1;
      for (int c = 0; c <= 8; c++) begin
        if (in_cycle(ph) && known({ph, 5'b0})) begin
          rec = c;
          break;
        end
        if (c < 8) cycle();
      end
      if (rec < 0) fail(part, $sformatf("not in the 8-state cycle after 8 clocks (PH %b)", ph));
      else begin
        if (rec > recovery_max) recovery_max = rec;
        prev = ph;
        cycle();
        check_step(part, prev);
        run(part, 8, ph);
      end
    end

    // 5. summary
    if (recovery_max < 0) fail("recovery", "no forced state joined the cycle");
    $display("recovery_max_clk = %0d", recovery_max);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
