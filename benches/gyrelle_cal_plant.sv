// One calibration channel as the logic sees it: TIA offset, offset DAC and StrongARM comparator

`timescale 1ns / 1ps

module gyrelle_cal_plant #(
    parameter realtime SETTLE = 250ns
) (
    input  logic [5:0] code,
    input  logic       swap,
    input  logic       strobe,
    output logic       comp
);

  real tia_offset_mv;
  real comparator_offset_mv;
  real step_mv [1:63];
  real level_mv [0:63];

  logic [5:0] present_code, previous_code;
  realtime    changed_at;

  // differential TIA output at each code, centred between codes 31 and 32
  function automatic real level(input int code_value);
    return level_mv[code_value];
  endfunction

  // The latch's own offset stays on its + input when swap exchanges the inputs, so with swap set
  // it adds to the inverted plant voltage. A tie decides low.
  function automatic logic decide(input real voltage_mv, input logic swapped);
    return swapped ? comparator_offset_mv - voltage_mv > 0.0 : voltage_mv + comparator_offset_mv > 0.0;
  endfunction

  task automatic set_step(input int index, input real value_mv);
    step_mv[index] = value_mv;
  endtask

  task automatic set_offsets(input real tia_mv, input real comparator_mv);
    real sum_mv;
    real centre_mv;

    tia_offset_mv        = tia_mv;
    comparator_offset_mv = comparator_mv;

    sum_mv      = 0.0;
    level_mv[0] = 0.0;
    for (int index = 1; index < 64; index++) begin
      sum_mv          = sum_mv + step_mv[index];
      level_mv[index] = sum_mv;
    end
    centre_mv = (level_mv[31] + level_mv[32]) / 2.0;
    for (int index = 0; index < 64; index++) level_mv[index] = tia_offset_mv + level_mv[index] - centre_mv;
  endtask

  // TIA settling: for SETTLE after a code change the comparator still sees the previous code, so
  // a strobe one clock early decides on a stale code
  always @(code) begin
    previous_code = present_code;
    present_code  = code;
    changed_at    = $realtime;
  end

  function automatic logic [5:0] settled_code();
    return $realtime - changed_at < SETTLE ? previous_code : present_code;
  endfunction

  // The latch holds its decision until the next strobe, and is unknown before the first one.
  always @(posedge strobe) begin
    logic [5:0] seen;

    seen = settled_code();
    comp <= ^{seen, swap} === 1'bx ? 1'bx : decide(level_mv[seen], swap);
  end

endmodule
