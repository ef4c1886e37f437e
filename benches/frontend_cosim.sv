// Sequencer of the whole-circuit testbench around cal_search. It raises
// cal_en CAL_START cycles after reset, drops it exactly DONE_DELAY cycles
// after done rises and raises run on that same edge. The testbench starts
// the LO and the two tones on run, so the tone window starts at a fixed
// delay after DONE, and ends the transient when window_end rises
// WINDOW_CYCLES after run. A search that has not raised done TIMEOUT cycles
// after cal_en rose is ended the same way, so the testbench still measures
// the code that it left.
//
// window_end is the last bit, so a deck that lists only the former sixteen
// outputs still reads each of them at its place.
//
// | din bit | signal     |   | dout bit | signal     |
// |---------|------------|---|----------|------------|
// | 8       | cmp        |   | 16       | run        |
// | 7..2    | start_code |   | 15       | cal_en     |
// |         |            |   | 14       | clamp      |
// | 1       | rst_n      |   | 13       | done       |
// | 0       | clk        |   | 12       | strobe     |
// |         |            |   | 11       | det_az     |
// |         |            |   | 10       | det_preset |
// |         |            |   | 9        | det_sel    |
// |         |            |   | 8        | det_int    |
// |         |            |   | 7        | det_rst    |
// |         |            |   | 6..1     | code       |
// |         |            |   | 0        | window_end |
module frontend_cosim #(
    parameter int CAL_START     = 4,
    parameter int DONE_DELAY    = 4,
    parameter int TIMEOUT       = 120,
    parameter int WINDOW_CYCLES = 27
) (
    input  logic [8:0]  din,
    output logic [16:0] dout
);

  logic       clk, rst_n;
  logic [5:0] code;
  logic       clamp, det_rst, det_int, det_sel, det_preset, det_az, strobe, done;
  logic       cal_en, run, window_end;
  logic [7:0] wait_count;
  logic [7:0] done_count;
  logic [7:0] cal_count;
  logic [7:0] run_count;
  logic       finished;

  assign finished = done || cal_count == 8'(TIMEOUT);

  assign clk   = din[0];
  assign rst_n = din[1];

  cal_search search (
      .clk       (clk),
      .rst_n     (rst_n),
      .cal_en    (cal_en),
      .start_code(din[7:2]),
      .cmp       (din[8]),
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_en     <= 1'b0;
      run        <= 1'b0;
      window_end <= 1'b0;
      wait_count <= 8'd0;
      done_count <= 8'd0;
      cal_count  <= 8'd0;
      run_count  <= 8'd0;
    end else if (!run && !cal_en) begin
      if (wait_count == 8'(CAL_START - 1)) cal_en <= 1'b1;
      else wait_count <= wait_count + 8'd1;
    end else if (cal_en) begin
      if (!finished) cal_count <= cal_count + 8'd1;
      else if (done_count == 8'(DONE_DELAY - 1)) begin
        cal_en <= 1'b0;
        run    <= 1'b1;
      end else begin
        done_count <= done_count + 8'd1;
      end
    end else begin
      if (run_count == 8'(WINDOW_CYCLES - 1)) window_end <= 1'b1;
      else run_count <= run_count + 8'd1;
    end
  end

  assign dout = {run, cal_en, clamp, done, strobe, det_az, det_preset, det_sel, det_int, det_rst, code, window_end};

endmodule
