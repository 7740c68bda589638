// gyrelle_cal packed into one input and one output vector for ngspice's d_cosim
//
// d_cosim holds every output at zero until Icarus first runs, which is on the first accepted
// time step, so the operating point sees those zeros and not the reset levels. The three lines
// that reset high (short_bb and both DAC MSBs) therefore leave here inverted, and
// gyrelle_cal.spice inverts them back, so that zero on every line of out_vec is the reset state.
`timescale 1ns / 1ps

module gyrelle_cal_cosim (
    input  logic [3:0]  in_vec,
    output logic [16:0] out_vec
);

  logic [5:0] dac_i, dac_q;
  logic       swap, strobe, short_bb, lo_en, cal_done;

  gyrelle_cal cal (
      .clk     (in_vec[3]),
      .rst_n   (in_vec[2]),
      .comp_i  (in_vec[1]),
      .comp_q  (in_vec[0]),
      .dac_i   (dac_i),
      .dac_q   (dac_q),
      .swap    (swap),
      .strobe  (strobe),
      .short_bb(short_bb),
      .lo_en   (lo_en),
      .cal_done(cal_done)
  );

  // reset-high lines inverted, see above
  assign out_vec = {~dac_i[5], dac_i[4:0], ~dac_q[5], dac_q[4:0], swap, strobe, ~short_bb, lo_en,
                    cal_done};

endmodule
