module clock_watchdog #(
  parameter int LIMIT = 8
) (
  input  logic fb,
  input  logic rst_n,
  input  logic heartbeat,
  input  logic ack,
  output logic stall
);
  logic [2:0] beat;
  logic [1:0] ack_sync;
  logic [3:0] idle;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      beat <= '0;
      ack_sync <= '0;
      idle <= '0;
      stall <= 1'b0;
    end else begin
      beat <= {beat[1:0], heartbeat};
      ack_sync <= {ack_sync[0], ack};

      if (beat[2] != beat[1])
        idle <= '0;
      else if (idle != 4'(LIMIT))
        idle <= idle + 1'b1;

      if (ack_sync[1])
        stall <= 1'b0;
      else if (idle == 4'(LIMIT))
        stall <= 1'b1;
    end
endmodule
