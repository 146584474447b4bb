`timescale 1ns / 1ps

// REFERENCE MODEL
module seq_model #(
  parameter int IDLE_CLOCKS = 12
) (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  input  logic data,
  output logic pd,
  output logic prebias,
  output logic tx_en,
  output logic ready
);

  localparam int PREBIAS_CLOCKS = 4;

  typedef enum {OFF, ARMING, ON, STOPPING} phase_t;

  phase_t phase        = OFF;
  int     prebias_left = 0;     // clocks of prebias still to run
  int     idle         = 0;     // READY clocks since prebias last fell
  logic   bit_q        = 1'b0;  // data taken at the last edge in READY
  logic   rearm_on_one = 1'b0;

  // coverage
  int arms            = 0;
  int rearms          = 0;
  int rearms_on_one   = 0;
  int sleeps_arming   = 0;
  int sleeps_rearm    = 0;
  int sleeps_ready    = 0;
  int wakes_stopping  = 0;
  int resets_off      = 0;
  int resets_arming   = 0;
  int resets_ready    = 0;
  int resets_rearm    = 0;
  int resets_stopping = 0;

  assign pd      = phase == OFF;
  assign prebias = (phase == ARMING || phase == ON) && prebias_left > 0;
  assign ready   = phase == ON;
  assign tx_en   = phase == ON && bit_q && !sleep;

  wire off      = phase == OFF;
  wire rearming = phase == ON && prebias_left > 0;

  task automatic clear();
    phase        = OFF;
    prebias_left = 0;
    idle         = 0;
    bit_q        = 1'b0;
  endtask

  task automatic power_down();
    phase        = STOPPING;
    prebias_left = 0;
    bit_q        = 1'b0;
  endtask

  // RESET
  always @(negedge rst_n) begin
    case (phase)
      OFF:      resets_off++;
      ARMING:   resets_arming++;
      ON:       if (prebias_left > 0) resets_rearm++; else resets_ready++;
      STOPPING: resets_stopping++;
    endcase
    clear();
  end

  // CLOCK EDGE
  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      clear();
    end else begin
      case (phase)
        OFF: begin
          if (!sleep) begin
            phase        = ARMING;
            prebias_left = PREBIAS_CLOCKS;
          end
        end

        ARMING: begin
          if (sleep) begin
            sleeps_arming++;
            power_down();
          end else begin
            prebias_left--;
            if (prebias_left == 0) begin
              phase = ON;
              idle  = 0;
              bit_q = data;
              arms++;
            end
          end
        end

        ON: begin
          if (sleep) begin
            if (prebias_left > 0) sleeps_rearm++; else sleeps_ready++;
            power_down();
          end else begin
            bit_q = data;
            if (prebias_left > 0) begin
              rearm_on_one = rearm_on_one & bit_q;
              prebias_left--;
              if (prebias_left == 0) begin
                rearms++;
                if (rearm_on_one) rearms_on_one++;
              end
            end else begin
              idle++;
              if (idle == IDLE_CLOCKS) begin
                prebias_left = PREBIAS_CLOCKS;
                idle         = 0;
                rearm_on_one = bit_q;
              end
            end
          end
        end

        // pd rises here whatever sleep is now
        STOPPING: begin
          if (!sleep) wakes_stopping++;
          phase = OFF;
        end
      endcase
    end
  end

endmodule


module seq_bench;

  localparam real PERIOD       = 26.455;  // 37.8 MHz
  localparam real HIGH_TIME    = 13.228;  // the 1 ps grid splits the period unevenly
  localparam real LOW_TIME     = PERIOD - HIGH_TIME;
  localparam real PULSE_NS     = 13.0;    // longest pulse
  localparam real DATA_LEAD_NS = 10.0;    // data registered this long before its trig
  localparam real EDGE_GUARD   = 0.5;     // stimulus keeps clear of clock edges by this much
  localparam real SETTLE       = 0.1;

  localparam int SHORT_IDLE    = 12;
  localparam int PRODUCT_IDLE  = 14;      // the RTL's default, which the product netlist keeps
  localparam int RANDOM_CYCLES = 20000;
  localparam int PRINT_LIMIT   = 40;

  logic clk      = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic sleep    = 1'b1;
  logic data     = 1'b0;
  logic trig     = 1'b0;

  // index 0: short idle limit, index 1: product idle limit
  wire [1:0] pd, prebias, tx_en, ready;
  wire [1:0] model_pd, model_prebias, model_tx_en, model_ready;

  int   seed     = 1;
  int   failures = 0;
  int   printed  = 0;
  real  last_rise;

  int   trigs               = 0;
  int   symbols             = 0;
  int   symbol_flips        = 0;
  int   pulses [2];
  real  pulse_start [2];
  int   sleeps_in_pulse     = 0;
  int   clock_stops         = 0;
  int   wakes_while_stopped = 0;

  // DEVICES AND MODELS
  ludpulse_seq #(.IDLE_CLOCKS(SHORT_IDLE)) short_dut (
    .clk, .rst_n, .sleep, .data,
    .pd(pd[0]), .prebias(prebias[0]), .tx_en(tx_en[0]), .ready(ready[0])
  );

  ludpulse_seq product_dut (
    .clk, .rst_n, .sleep, .data,
    .pd(pd[1]), .prebias(prebias[1]), .tx_en(tx_en[1]), .ready(ready[1])
  );

  seq_model #(.IDLE_CLOCKS(SHORT_IDLE)) short_model (
    .clk, .rst_n, .sleep, .data,
    .pd(model_pd[0]), .prebias(model_prebias[0]), .tx_en(model_tx_en[0]), .ready(model_ready[0])
  );

  seq_model #(.IDLE_CLOCKS(PRODUCT_IDLE)) product_model (
    .clk, .rst_n, .sleep, .data,
    .pd(model_pd[1]), .prebias(model_prebias[1]), .tx_en(model_tx_en[1]), .ready(model_ready[1])
  );

  // CLOCK
  // Clearing clock_on lets the current cycle finish low; setting it gives a rising edge at once.
  always begin
    wait (clock_on);
    clk = 1'b1;
    #HIGH_TIME clk = 1'b0;
    #LOW_TIME;
  end

  always @(posedge clk) last_rise = $realtime;

  // CHECKS
  function automatic string device(input int index);
    return index == 0 ? "short" : "product";
  endfunction

  task automatic fail(input string message);
    failures++;
    if (printed < PRINT_LIMIT) $display("FAIL %0.3f ns: %s", $realtime, message);
    else if (printed == PRINT_LIMIT) $display("further failures not printed");
    printed++;
  endtask

  task automatic compare(input int index, input string name, input logic got, input logic want,
                         input string where);
    if (got !== want)
      fail($sformatf("%s %s is %b, model %b, after %s", device(index), name, got, want, where));
  endtask

  task automatic check(input string where);
    for (int index = 0; index < 2; index++) begin
      compare(index, "pd", pd[index], model_pd[index], where);
      compare(index, "prebias", prebias[index], model_prebias[index], where);
      compare(index, "tx_en", tx_en[index], model_tx_en[index], where);
      compare(index, "ready", ready[index], model_ready[index], where);
    end
  endtask

  always @(posedge clk) begin
    #SETTLE;
    check("clock edge");
  end

  // PULSE CONTROL
  // A trig edge samples tx_en. A pulse that starts runs for PULSE_NS, and pd must not rise during it
  // unless rst_n cuts it.
  always @(posedge trig) begin
    trigs++;
    check("trig");
    for (int index = 0; index < 2; index++) begin
      if (tx_en[index] === 1'b1 && pd[index] === 1'b0) begin
        pulse_start[index] = $realtime;
        pulses[index]++;
      end
    end
  end

  task automatic pd_rise(input int index);
    if (rst_n === 1'b1 && pulses[index] > 0 && $realtime - pulse_start[index] < PULSE_NS)
      fail($sformatf("%s pd rose %0.3f ns after a pulse started", device(index),
                     $realtime - pulse_start[index]));
  endtask

  always @(posedge pd[0]) pd_rise(0);
  always @(posedge pd[1]) pd_rise(1);

  // STIMULUS HELPERS
  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 100001) / 100000.0;
  endfunction

  function automatic bit chance(input int per_thousand);
    return $unsigned($random(seed)) % 1000 < per_thousand;
  endfunction

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  // moves a time off the running clock's edges
  function automatic real clear_of_edges(input real time_ns);
    real phase;
    phase = time_ns - last_rise;
    phase = phase - PERIOD * $floor(phase / PERIOD);
    if (phase < EDGE_GUARD) return time_ns + EDGE_GUARD - phase + 0.01;
    if (phase > HIGH_TIME - EDGE_GUARD && phase < HIGH_TIME + EDGE_GUARD)
      return time_ns + HIGH_TIME + EDGE_GUARD - phase + 0.01;
    if (phase > PERIOD - EDGE_GUARD) return time_ns + PERIOD - phase + EDGE_GUARD + 0.01;
    return time_ns;
  endfunction

  // somewhere before the next clock edge, called at an edge
  task automatic within_cycle();
    wait_until(clear_of_edges($realtime + uniform(EDGE_GUARD, PERIOD - EDGE_GUARD)));
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic set_sleep(input logic value);
    sleep = value;
    #SETTLE check("sleep change");
  endtask

  task automatic set_data(input logic value);
    data = value;
    #SETTLE check("data change");
  endtask

  task automatic set_reset(input logic value);
    rst_n = value;
    #SETTLE check("rst_n change");
  endtask

  task automatic fire_trig();
    trig = 1'b1;
  endtask

  always @(posedge trig) #2 trig = 1'b0;

  // SLEEP with the clock running; returns at an edge
  task automatic power_down();
    if (sleep !== 1'b1) begin
      @(posedge clk);
      within_cycle();
      set_sleep(1'b1);
    end
    edges(3);
  endtask

  // from SLEEP to the edge that enters READY
  task automatic wake();
    power_down();
    within_cycle();
    set_sleep(1'b0);
    edges(5);
  endtask

  // returns at the edge that is clocks_in clocks into the next re-arm
  task automatic wait_for_rearm(input int clocks_in);
    @(posedge short_model.rearming);
    edges(clocks_in);
  endtask

  // One OOK symbol in READY: data is set, registered at the next edge, and trig follows at least
  // DATA_LEAD_NS later but before the edge after. With flip set, data changes between the register
  // edge and trig, which tx_en must not show until the next edge.
  task automatic symbol(input logic value, input bit flip, output real trig_time);
    real register_edge;
    @(posedge clk);
    within_cycle();
    set_data(value);
    @(posedge clk);
    register_edge = $realtime;
    trig_time     = register_edge + uniform(DATA_LEAD_NS, PERIOD - EDGE_GUARD);
    if (flip) begin
      wait_until(register_edge + uniform(EDGE_GUARD, trig_time - register_edge - 0.2));
      set_data(!value);
      symbol_flips++;
    end
    wait_until(trig_time);
    symbols++;
    for (int index = 0; index < 2; index++)
      if (tx_en[index] !== value)
        fail($sformatf("%s tx_en is %b at a trig %0.3f ns after data %b was registered",
                       device(index), tx_en[index], trig_time - register_edge, value));
    fire_trig();
  endtask

  task automatic symbols_random(input int count);
    real trig_time;
    repeat (count) symbol($random(seed), chance(300), trig_time);
  endtask

  // RESET PULSE
  // Asserted within the current cycle, held over hold_edges edges with inputs moving, released
  // within a cycle.
  task automatic reset_pulse(input int hold_edges);
    within_cycle();
    set_reset(1'b0);
    repeat (hold_edges) begin
      @(posedge clk);
      within_cycle();
      set_data($random(seed));
      if (chance(500)) set_sleep(!sleep);
    end
    @(posedge clk);
    within_cycle();
    set_reset(1'b1);
  endtask

  // CLOCK STOP IN SLEEP
  task automatic stop_clock(input bit wake_while_stopped);
    power_down();
    @(negedge clk);
    clock_on = 1'b0;
    #(LOW_TIME + PERIOD * uniform(2.0, 40.0));
    check("clock stopped");
    repeat (3) begin
      #(uniform(5.0, 200.0)) set_data(!data);
    end
    if (wake_while_stopped) begin
      #(uniform(5.0, 200.0)) set_sleep(1'b0);
      wakes_while_stopped++;
      repeat (3) begin
        #(uniform(5.0, 200.0)) set_data(!data);
      end
    end
    #(uniform(5.0, 500.0)) check("clock stopped");
    clock_stops++;
    clock_on = 1'b1;
    #SETTLE;
  endtask

  // RANDOM PHASE
  task automatic random_cycle();
    int pick;
    @(posedge clk);
    repeat (3) begin
      wait_until(clear_of_edges($realtime + uniform(1.0, PERIOD / 3.0)));
      pick = $unsigned($random(seed)) % 1000;
      if (pick < 300) set_data(!data);
      else if (pick < 450) fire_trig();
      else if (pick < 460) begin
        if (!sleep) set_sleep(1'b1);
      end else if (pick < 560) begin
        if (sleep) set_sleep(1'b0);
      end else if (pick < 562) begin
        reset_pulse($unsigned($random(seed)) % 4);
      end else if (pick < 567) begin
        if (sleep && short_model.off) stop_clock(chance(500));
      end
    end
  endtask

  // COVERAGE
  task automatic require(input string what, input int count);
    if (count == 0) fail($sformatf("not covered: %s", what));
  endtask

  initial begin
    real trig_time;

    #1 set_reset(1'b0);
    clock_on = 1'b1;
    edges(3);
    within_cycle();
    set_reset(1'b1);
    edges(3);

    // wake and arming, sleep falling across the cycle
    for (int step = 1; step < 10; step++) begin
      power_down();
      wait_until(clear_of_edges($realtime + PERIOD * step / 10.0));
      set_sleep(1'b0);
      edges(8);
      symbols_random(3);
    end

    // data close to trig
    wake();
    repeat (4) begin
      symbol(1'b1, 1'b0, trig_time);
      symbol(1'b0, 1'b0, trig_time);
      symbol(1'b1, 1'b1, trig_time);
      symbol(1'b0, 1'b1, trig_time);
    end
    symbols_random(60);

    // re-arm landing on a one
    for (int step = 0; step < 6; step++) begin
      wake();
      within_cycle();
      set_data(1'b1);
      wait_for_rearm(0);
      repeat (3) symbol(1'b1, step % 2, trig_time);
      symbols_random(4);
    end

    // sleep during a pulse, from just after trig to the end of the pulse
    for (int step = 0; step < 12; step++) begin
      wake();
      symbol(1'b1, 1'b0, trig_time);
      wait_until(clear_of_edges(trig_time + 0.2 + (PULSE_NS - 0.4) * step / 11.0));
      set_sleep(1'b1);
      if (pulses[0] > 0 && $realtime - pulse_start[0] < PULSE_NS) sleeps_in_pulse++;
      wait_until(clear_of_edges($realtime + 1.0));
      fire_trig();
      edges(4);
    end

    // sleep seen at each arming edge and each re-arm edge
    for (int clocks_in = 1; clocks_in <= 5; clocks_in++) begin
      power_down();
      within_cycle();
      set_sleep(1'b0);
      edges(clocks_in);
      within_cycle();
      set_sleep(1'b1);
      edges(4);

      wake();
      within_cycle();
      set_data(1'b1);
      wait_for_rearm(clocks_in - 1);
      within_cycle();
      set_sleep(1'b1);
      edges(4);
    end

    // sleep seen by one edge, then woken during the power-down clock
    wake();
    within_cycle();
    set_sleep(1'b1);
    @(posedge clk);
    within_cycle();
    set_sleep(1'b0);
    edges(8);

    // reset in SLEEP, clock running and stopped
    power_down();
    reset_pulse(2);
    power_down();
    @(negedge clk);
    clock_on = 1'b0;
    #200 set_reset(1'b0);
    #200 set_reset(1'b1);
    #50 clock_on = 1'b1;
    #SETTLE;
    edges(2);

    // reset in each arming clock and in the first READY clock
    for (int clocks_in = 1; clocks_in <= 5; clocks_in++) begin
      power_down();
      within_cycle();
      set_sleep(1'b0);
      edges(clocks_in);
      reset_pulse(2);
      edges(2);
    end

    // reset in READY, during re-arm and in the power-down clock
    wake();
    within_cycle();
    set_data(1'b1);
    edges(2);
    reset_pulse(1);
    wake();
    within_cycle();
    set_data(1'b1);
    wait_for_rearm(1);
    reset_pulse(3);
    wake();
    within_cycle();
    set_sleep(1'b1);
    @(posedge clk);
    reset_pulse(2);

    // clock stopped in SLEEP
    stop_clock(1'b0);
    edges(4);
    stop_clock(1'b1);
    edges(8);

    // long READY stretch for the product idle limit, two clocks a symbol
    wake();
    symbols_random(PRODUCT_IDLE / 2 + 100);

    repeat (RANDOM_CYCLES) random_cycle();
    power_down();

    require("arming completed", short_model.arms);
    require("re-arm of the short limit", short_model.rearms);
    require("re-arm on a one", short_model.rearms_on_one);
    require("re-arm of the product limit", product_model.rearms);
    require("sleep during arming", short_model.sleeps_arming);
    require("sleep during re-arm", short_model.sleeps_rearm);
    require("sleep in READY", short_model.sleeps_ready);
    require("sleep during a pulse", sleeps_in_pulse);
    require("wake during the power-down clock", short_model.wakes_stopping);
    require("symbol with data changed before trig", symbol_flips);
    require("reset in SLEEP", short_model.resets_off);
    require("reset while arming", short_model.resets_arming);
    require("reset in READY", short_model.resets_ready);
    require("reset during re-arm", short_model.resets_rearm);
    require("reset in the power-down clock", short_model.resets_stopping);
    require("clock stop in SLEEP", clock_stops);
    require("wake with the clock stopped", wakes_while_stopped);
    require("pulse", pulses[0]);

    $display("arms %0d, re-arms %0d (%0d on a one), product re-arms %0d",
             short_model.arms, short_model.rearms, short_model.rearms_on_one, product_model.rearms);
    $display("sleep in arming %0d, in re-arm %0d, in READY %0d, in a pulse %0d",
             short_model.sleeps_arming, short_model.sleeps_rearm, short_model.sleeps_ready,
             sleeps_in_pulse);
    $display("resets in SLEEP %0d, arming %0d, READY %0d, re-arm %0d, power-down %0d",
             short_model.resets_off, short_model.resets_arming, short_model.resets_ready,
             short_model.resets_rearm, short_model.resets_stopping);
    $display("trigs %0d, pulses %0d, symbols %0d (%0d with data changed before trig), clock stops %0d",
             trigs, pulses[0], symbols, symbol_flips, clock_stops);
    $display("failures = %0d", failures);
    $finish;
  end

  // bounds the run if the stimulus ever waits on a state that does not come
  initial begin
    #5ms;
    $fatal(1, "seq_bench did not finish within 5 ms of simulated time");
  end

endmodule
