`timescale 1ns / 1ps

module reset_tb;
  localparam int CYCLES = 2000;

  logic       clk_ctl = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb = 1'b0;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic       lock, cal_fail, vco_en, cp_en, preset, pfd_clr, div_rst_n;
  logic [3:0] band;

  pll_ctrl dut (.*);

  integer seed = 20261221;
  integer unknown = 0;
  integer checked = 0;
  logic   running = 1'b0;

  wire [18:0] outputs = {reg_rdata, lock, cal_fail, band, vco_en, cp_en, preset, pfd_clr, div_rst_n};

  always #5 clk_ctl = ~clk_ctl;

  // fb with random half periods of 1 to 4 ns, stopping now and then
  initial begin
    #3;
    forever begin
      #(1.0 + ($random(seed) & 32'h3ff) * 3.0 / 1023.0);
      if (($random(seed) & 32'hff) != 0)
        fb = ~fb;
      else
        #(($random(seed) & 32'h7f) * 1.0);
    end
  end

  // register traffic, changed away from the active edge
  always @(negedge clk_ctl) begin
    reg_addr <= $random(seed);
    reg_wdata <= $random(seed);
    reg_we <= ($random(seed) & 32'h7) == 0;
  end

  task automatic check_outputs;
    integer bit_index;
    for (bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown++;
    checked++;
  endtask

  always @(posedge clk_ctl)
    if (running)
      check_outputs();

  always @(negedge clk_ctl)
    if (running)
      check_outputs();

  initial begin
    reg_addr = 'x;
    reg_wdata = 'x;
    reg_we = 1'bx;
    #2 rst_n = 1'b0;
    #41 rst_n = 1'b1;
    running = 1'b1;

    repeat (CYCLES / 2) @(posedge clk_ctl);

    // second reset, asserted off the clock edge
    #2.3 rst_n = 1'b0;
    #17 rst_n = 1'b1;

    repeat (CYCLES / 2) @(posedge clk_ctl);
    running = 1'b0;
    $display("unknown_outputs = %0d", unknown);
    $display("cycles_checked = %0d", checked);
    $finish;
  end
endmodule
