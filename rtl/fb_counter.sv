module fb_counter #(
  parameter int WIDTH = 10
) (
  input  logic           fb,
  input  logic           rst_n,
  input  logic           clear,
  input  logic           enable,
  output logic           done,
  output logic [WIDTH:0] count
);
  // clear comes from a clk_ctl flop and acts without an fb clock, so a
  // stopped fb leaves a zero count and no done
  logic clear_n;
  assign clear_n = rst_n & ~clear;

  // rising edges
  logic [1:0]       rise_sync;
  logic             rise_seen, rise_done;
  logic [WIDTH-1:0] rise_count;

  always_ff @(posedge fb or negedge clear_n)
    if (!clear_n) begin
      rise_sync <= '0;
      rise_seen <= 1'b0;
      rise_done <= 1'b0;
      rise_count <= '0;
    end else begin
      rise_sync <= {rise_sync[0], enable};
      if (rise_sync[1]) begin
        rise_seen <= 1'b1;
        if (!(&rise_count))
          rise_count <= rise_count + 1'b1;
      end
      if (rise_seen && !rise_sync[1])
        rise_done <= 1'b1;
    end

  // falling edges
  logic [1:0]       fall_sync;
  logic             fall_seen, fall_done;
  logic [WIDTH-1:0] fall_count;

  always_ff @(negedge fb or negedge clear_n)
    if (!clear_n) begin
      fall_sync <= '0;
      fall_seen <= 1'b0;
      fall_done <= 1'b0;
      fall_count <= '0;
    end else begin
      fall_sync <= {fall_sync[0], enable};
      if (fall_sync[1]) begin
        fall_seen <= 1'b1;
        if (!(&fall_count))
          fall_count <= fall_count + 1'b1;
      end
      if (fall_seen && !fall_sync[1])
        fall_done <= 1'b1;
    end

  // both flags only rise between clears, so their product cannot glitch
  assign done = rise_done & fall_done;
  assign count = rise_count + fall_count;
endmodule
