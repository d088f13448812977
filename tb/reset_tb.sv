// Reset test: every output must be known after reset, in four-state simulation
`timescale 1ps / 1ps
module reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fb_clk;
  logic       wide;
  logic [3:0] addr;
  logic [7:0] wdata = 8'h00;
  logic       wr = 1'b0;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [4:0] trim;
  logic [3:0] m;
  logic [3:0] icode;
  logic       hold;
  logic       en;
  logic       pd;
  logic       fast;
  logic       lock;
  logic       cal_done;
  logic       cal_fail;

  rungyro_logic dut (.*);

  always #2000 ref_clk = ~ref_clk;

  // every output bit, rdata first
  logic [31:0] outputs;
  logic [31:0] unknown = '0;

  assign outputs = {rdata, band, trim, m, icode, hold, en, pd, fast, lock, cal_done, cal_fail};

  task automatic sample(input string when);
    for (int i = 0; i < 32; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown[i]) $display("unknown output bit %0d %s", i, when);
        unknown[i] = 1'b1;
      end
  endtask

  int count;

  initial begin
    // reset asserted from power-up, with fb_clk and wide unknown
    addr = 4'h0;
    #1000;
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #100;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #10;
      sample($sformatf("in reset, address %0d", a));
    end

    // released, with the analog quiet
    @(negedge ref_clk);
    fb_clk = 1'b0;
    wide   = 1'b0;
    rst_n  = 1'b1;
    repeat (4) @(posedge ref_clk);
    #100;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #10;
      sample($sformatf("after reset, address %0d", a));
    end

    count = 0;
    for (int i = 0; i < 32; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
