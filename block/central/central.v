// Central block: inverter chains between ports, a buffered fanout net and tied outputs.
module obc_central (
  input  wire [3:0] chain_in,
  output wire [3:0] chain_out,
  input  wire       fan_in,
  output wire [7:0] fan_out,
  output wire       tie_high,
  output wire       tie_low
);

  // INVERTER CHAINS
  wire [5:0] chain_0;
  assign chain_0[0] = chain_in[0];
  obc_inv_x1 chain_0_0 (.A(chain_0[0]), .Y(chain_0[1]));
  obc_inv_x1 chain_0_1 (.A(chain_0[1]), .Y(chain_0[2]));
  obc_inv_x1 chain_0_2 (.A(chain_0[2]), .Y(chain_0[3]));
  obc_inv_x1 chain_0_3 (.A(chain_0[3]), .Y(chain_0[4]));
  obc_inv_x1 chain_0_4 (.A(chain_0[4]), .Y(chain_0[5]));
  wire chain_0_buffered;
  obc_buf_x2 chain_0_buffer (.A(chain_0[5]), .X(chain_0_buffered));
  assign chain_out[0] = chain_0_buffered;

  wire [5:0] chain_1;
  assign chain_1[0] = chain_in[1];
  obc_inv_x1 chain_1_0 (.A(chain_1[0]), .Y(chain_1[1]));
  obc_inv_x1 chain_1_1 (.A(chain_1[1]), .Y(chain_1[2]));
  obc_inv_x1 chain_1_2 (.A(chain_1[2]), .Y(chain_1[3]));
  obc_inv_x1 chain_1_3 (.A(chain_1[3]), .Y(chain_1[4]));
  obc_inv_x1 chain_1_4 (.A(chain_1[4]), .Y(chain_1[5]));
  assign chain_out[1] = chain_1[5];

  wire [5:0] chain_2;
  assign chain_2[0] = chain_in[2];
  obc_inv_x1 chain_2_0 (.A(chain_2[0]), .Y(chain_2[1]));
  obc_inv_x1 chain_2_1 (.A(chain_2[1]), .Y(chain_2[2]));
  obc_inv_x1 chain_2_2 (.A(chain_2[2]), .Y(chain_2[3]));
  obc_inv_x1 chain_2_3 (.A(chain_2[3]), .Y(chain_2[4]));
  obc_inv_x1 chain_2_4 (.A(chain_2[4]), .Y(chain_2[5]));
  assign chain_out[2] = chain_2[5];

  wire [5:0] chain_3;
  assign chain_3[0] = chain_in[3];
  obc_inv_x1 chain_3_0 (.A(chain_3[0]), .Y(chain_3[1]));
  obc_inv_x1 chain_3_1 (.A(chain_3[1]), .Y(chain_3[2]));
  obc_inv_x1 chain_3_2 (.A(chain_3[2]), .Y(chain_3[3]));
  obc_inv_x1 chain_3_3 (.A(chain_3[3]), .Y(chain_3[4]));
  obc_inv_x1 chain_3_4 (.A(chain_3[4]), .Y(chain_3[5]));
  assign chain_out[3] = chain_3[5];

  // BUFFERED FANOUT
  wire fan;
  obc_clkbuf_x4 fan_buffer (.A(fan_in), .X(fan));
  obc_inv_x1 fan_0 (.A(fan), .Y(fan_out[0]));
  obc_inv_x1 fan_1 (.A(fan), .Y(fan_out[1]));
  obc_inv_x1 fan_2 (.A(fan), .Y(fan_out[2]));
  obc_inv_x1 fan_3 (.A(fan), .Y(fan_out[3]));
  obc_inv_x1 fan_4 (.A(fan), .Y(fan_out[4]));
  obc_inv_x1 fan_5 (.A(fan), .Y(fan_out[5]));
  obc_inv_x1 fan_6 (.A(fan), .Y(fan_out[6]));
  obc_inv_x1 fan_7 (.A(fan), .Y(fan_out[7]));

  // CONSTANTS
  obc_tie constants (.HI(tie_high), .LO(tie_low));

endmodule
