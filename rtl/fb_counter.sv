// fb_clk edge counter. A 4-bit count runs on fb_clk and crosses into ref_clk
// as Gray code through two flops, so every sample is a count that really
// occurred. The difference of two samples is the number of fb_clk edges in
// that reference cycle. The count steps on the falling edge of fb_clk,
// because in lock its rising edge sits on the rising edge of ref_clk, where
// a count could land in either cycle.
module fb_counter (
  input  logic       fb_clk,
  input  logic       fb_rst_n,
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [3:0] edges
);

  // fb_clk domain
  logic [3:0] fb_count;
  logic [3:0] fb_count_next;
  logic [3:0] fb_gray;

  assign fb_count_next = fb_count + 4'd1;

  // en is low while rst_n is, so fb_clk is quiet when the reset is released
  always_ff @(negedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
    end

  // crossing
  logic [3:0] gray_sync;

  sync2 #(.WIDTH(4)) u_sync (
    .clk(ref_clk),
    .rst_n,
    .d(fb_gray),
    .q(gray_sync)
  );

  // Gray to binary, then the step since the last cycle
  logic [3:0] count_now;
  logic [3:0] count_last;

  assign count_now = {gray_sync[3],
                      ^gray_sync[3:2],
                      ^gray_sync[3:1],
                      ^gray_sync[3:0]};

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) count_last <= '0;
    else        count_last <= count_now;

  assign edges = count_now - count_last;

endmodule
