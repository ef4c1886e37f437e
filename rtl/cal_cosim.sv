// d_cosim reads each vector most significant bit first, so the instance lists
// its connections in the order of the bits below, from the left.
//
// | din bit | signal     |   | dout bit | signal     |
// |---------|------------|---|----------|------------|
// |         |            |   | 13       | clamp      |
// | 9       | cmp        |   | 12       | done       |
// | 8..3    | start_code |   | 11       | strobe     |
// | 2       | cal_en     |   | 10       | det_az     |
// | 1       | rst_n      |   | 9        | det_preset |
// | 0       | clk        |   | 8        | det_sel    |
// |         |            |   | 7        | det_int    |
// |         |            |   | 6        | det_rst    |
// |         |            |   | 5..0     | code       |
//
// The ports of the top module are reordered by the vlnggen build, so the
// wrapper keeps exactly one input vector and one output vector.
module cal_cosim (
    input  logic [9:0]  din,
    output logic [13:0] dout
);

  logic [5:0] code;
  logic       clamp, det_rst, det_int, det_sel, det_preset, det_az, strobe, done;

  cal_search search (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .cal_en    (din[2]),
      .start_code(din[8:3]),
      .cmp       (din[9]),
      .code      (code),
      .clamp     (clamp),
      .det_rst   (det_rst),
      .det_int   (det_int),
      .det_sel   (det_sel),
      .det_preset(det_preset),
      .det_az    (det_az),
      .strobe    (strobe),
      .done      (done)
  );

  assign dout = {clamp, done, strobe, det_az, det_preset, det_sel, det_int, det_rst, code};

endmodule
