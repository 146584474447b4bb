`timescale 1ns / 1ps

module seq_reset;

  localparam real PERIOD    = 26.455;  // 37.8 MHz
  localparam real HIGH_TIME = 13.228;  // the 1 ps grid splits the period unevenly
  localparam real LOW_TIME  = PERIOD - HIGH_TIME;
  localparam real SETTLE    = 0.1;
  localparam int  CASES     = 4;

  logic free_clk = 1'b0;
  logic clock_defined = 1'b0;
  logic rst_n;
  logic sleep;
  logic data;
  logic after_release = 1'b0;

  wire [CASES-1:0] clk;  // while in reset: running, stopped low, stopped high, unknown
  wire [CASES-1:0] pd, prebias, tx_en, ready;

  // per case, period (0: in reset, 1: after release) and output
  bit unknown [CASES][2][4];
  int samples = 0;

  // DEVICES
  assign clk[0] = free_clk;
  assign clk[1] = clock_defined ? free_clk : 1'b0;
  assign clk[2] = clock_defined ? free_clk : 1'b1;
  assign clk[3] = clock_defined ? free_clk : 1'bx;

  for (genvar index = 0; index < CASES; index++) begin : device
    ludpulse_seq #(.IDLE_CLOCKS(12)) dut (
      .clk(clk[index]), .rst_n, .sleep, .data,
      .pd(pd[index]), .prebias(prebias[index]), .tx_en(tx_en[index]), .ready(ready[index])
    );
  end

  always begin
    #HIGH_TIME free_clk = 1'b0;
    #LOW_TIME free_clk = 1'b1;
  end

  function automatic string clock_case(input int index);
    case (index)
      0:       return "running";
      1:       return "stopped low";
      2:       return "stopped high";
      default: return "unknown";
    endcase
  endfunction

  function automatic string output_name(input int bit_index);
    case (bit_index)
      3:       return "pd";
      2:       return "prebias";
      1:       return "tx_en";
      default: return "ready";
    endcase
  endfunction

  function automatic string period_name(input int period);
    if (period == 0) return "in reset";
    return "after release";
  endfunction

  // SAMPLING
  task automatic sample();
    logic [3:0] outputs;
    samples++;
    for (int index = 0; index < CASES; index++) begin
      outputs = {pd[index], prebias[index], tx_en[index], ready[index]};
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown[index][after_release][bit_index] = 1'b1;
    end
  endtask

  always @(posedge free_clk) if (after_release) #SETTLE sample();

  task automatic set_inputs(input logic sleep_value, input logic data_value);
    sleep = sleep_value;
    data  = data_value;
    #SETTLE sample();
  endtask

  // STIMULUS
  // rst_n is driven from x to 0 at time zero, as at power-up; inputs stay unknown or move.
  initial rst_n = 1'b0;

  initial begin
    int count;

    repeat (300) #1 sample();
    set_inputs(1'b0, 1'bx);
    repeat (40) #1 sample();
    set_inputs(1'bx, 1'b1);
    repeat (40) #1 sample();
    set_inputs(1'b1, 1'b0);

    @(negedge free_clk);
    clock_defined = 1'b1;
    repeat (4) @(posedge free_clk);
    #7 rst_n = 1'b1;
    after_release = 1'b1;
    #SETTLE sample();

    repeat (3) @(posedge free_clk);
    #5 set_inputs(1'b0, 1'b0);
    repeat (6) @(posedge free_clk);
    for (int step = 0; step < 40; step++) begin
      @(posedge free_clk);
      #9 set_inputs(1'b0, step % 3 == 0);
    end
    #5 set_inputs(1'b1, 1'b1);
    repeat (4) @(posedge free_clk);
    #5 set_inputs(1'b0, 1'b1);
    repeat (10) @(posedge free_clk);

    count = 0;
    for (int index = 0; index < CASES; index++)
      for (int period = 0; period < 2; period++)
        for (int bit_index = 0; bit_index < 4; bit_index++)
          if (unknown[index][period][bit_index]) begin
            count++;
            $display("unknown: %s with the clock %s, %s", output_name(bit_index), clock_case(index),
                     period_name(period));
          end
    $display("%0d samples of %0d devices", samples, CASES);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
