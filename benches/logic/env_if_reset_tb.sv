`timescale 1ns/1ps

// Reset test of env_if: no bit of d, phase or table_rdata may be unknown once rst_n is asserted
module env_if_reset_tb;

  localparam real PERIOD_NS = 100.0;

  logic clk, rst_n, tx_en, table_we;
  logic [3:0] code, d, table_addr;
  logic [7:0] table_wdata, phase, table_rdata;

  env_if dut (.clk(clk), .rst_n(rst_n), .tx_en(tx_en), .code(code), .table_we(table_we),
              .table_addr(table_addr), .table_wdata(table_wdata), .d(d), .phase(phase),
              .table_rdata(table_rdata));

  int reset_x = 0;
  int checks = 0;
  int seed = 7;

  task automatic count_unknown(input string when);
    checks++;
    for (int i = 0; i < 4; i++)
      if ($isunknown(d[i])) begin
        reset_x++;
        $display("UNKNOWN at %0.3f ns: d[%0d] = %b %s", $realtime, i, d[i], when);
      end
    for (int i = 0; i < 8; i++) begin
      if ($isunknown(phase[i])) begin
        reset_x++;
        $display("UNKNOWN at %0.3f ns: phase[%0d] = %b %s", $realtime, i, phase[i], when);
      end
      if ($isunknown(table_rdata[i])) begin
        reset_x++;
        $display("UNKNOWN at %0.3f ns: table_rdata[%0d] = %b %s", $realtime, i, table_rdata[i], when);
      end
    end
  endtask

  task automatic port_unknown();
    table_we = 1'bx;
    table_addr = 4'bx;
    table_wdata = 8'bx;
  endtask

  task automatic port_random();
    table_we = $random(seed);
    table_addr = $random(seed);
    table_wdata = $random(seed);
  endtask

  task automatic clock_cycles(input int cycles, input string when);
    repeat (cycles) begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #1 count_unknown(when);
      #(PERIOD_NS / 2 - 1) clk = 1'b0;
      count_unknown(when);
    end
  endtask

  initial begin
    // Power-up: every input unknown, no clock edge yet
    clk = 1'b0;
    rst_n = 1'bx;
    tx_en = 1'bx;
    code = 4'bx;
    port_unknown();
    #10 rst_n = 1'b0;
    #1 count_unknown("after rst_n is asserted, inputs unknown");
    clk = 1'bx;
    #1 count_unknown("in reset, clock unknown");
    clk = 1'b0;

    // Still no clock: inputs toggle, then go unknown again
    repeat (8) begin
      #7 code = $random(seed);
      tx_en = $random(seed);
      port_random();
      #1 count_unknown("in reset, inputs toggling");
    end
    #5 code = 4'bx;
    tx_en = 1'bz;
    port_unknown();
    table_wdata = 8'bz;
    #1 count_unknown("in reset, inputs unknown again");

    // Clock running, reset held, inputs still unknown
    clock_cycles(3, "in reset, clock running");

    // Release between edges with tx_en low and the port idle, then transmit and write the table
    tx_en = 1'b0;
    code = 4'd0;
    table_we = 1'b0;
    table_addr = 4'd0;
    table_wdata = 8'd0;
    #25 rst_n = 1'b1;
    #1 count_unknown("after release");
    clock_cycles(2, "after release, tx_en low");
    tx_en = 1'b1;
    repeat (6) begin
      code = $random(seed);
      port_random();
      clock_cycles(1, "after release, transmitting");
    end

    // A second reset from a running state, with the inputs going unknown at once
    #20 rst_n = 1'b0;
    code = 4'bx;
    tx_en = 1'bx;
    port_unknown();
    #1 count_unknown("second reset");
    clock_cycles(2, "second reset, clock running");

    if (checks < 30)
      $fatal(1, "env_if_reset_tb: only %0d checks ran", checks);
    $display("checks: %0d", checks);
    $display("reset_x = %0d", reset_x);
    $finish;
  end

endmodule
