// Central block: inverter chains between ports, a buffered fanout net, block gates, a latch, tied outputs and one well tap.
module obc_central (
  input  wire [3:0] chain_in,
  output wire [3:0] chain_out,
  input  wire       fan_in,
  output wire [7:0] fan_out,
  input  wire       drive_in,
  output wire       drive_out,
  input  wire       clock_in,
  output wire [3:0] clock_out,
  input  wire [1:0] gate_in,
  output wire       gate_nand,
  output wire       gate_nor,
  output wire       gate_xor,
  input  wire       latch_data,
  input  wire       latch_clock,
  output wire       latch_out,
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

  // DRIVE CHAIN
  wire [1:0] drive;
  obc_inv_x2 drive_0 (.A(drive_in), .Y(drive[0]));
  obc_inv_x4 drive_1 (.A(drive[0]), .Y(drive[1]));
  obc_inv_x8 drive_2 (.A(drive[1]), .Y(drive_out));

  // CLOCK FANOUT
  wire clock;
  obc_clkbuf_x8 clock_buffer (.A(clock_in), .X(clock));
  obc_inv_x1 clock_0 (.A(clock), .Y(clock_out[0]));
  obc_inv_x1 clock_1 (.A(clock), .Y(clock_out[1]));
  obc_inv_x1 clock_2 (.A(clock), .Y(clock_out[2]));
  obc_inv_x1 clock_3 (.A(clock), .Y(clock_out[3]));

  // BLOCK GATES
  obc_nand2_x1 nand_gate (.A(gate_in[0]), .B(gate_in[1]), .Y(gate_nand));
  obc_nor2_x1 nor_gate (.A(gate_in[0]), .B(gate_in[1]), .Y(gate_nor));
  obc_xor2_x1 xor_gate (.A(gate_in[0]), .B(gate_in[1]), .Y(gate_xor));

  // LATCH
  obc_dlat_x1 latch (.D(latch_data), .CLK(latch_clock), .Q(latch_out));

  // CONSTANTS
  obc_tie constants (.HI(tie_high), .LO(tie_low));

  // WELL TAP
  // Every cell ties its own wells and the flow inserts no tap, so this one is here only so that the block uses every row cell.
  (* keep *) obc_tap tap ();

endmodule
