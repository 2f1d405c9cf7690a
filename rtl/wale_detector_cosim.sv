// Detector DLLs with one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module wale_detector_cosim #(
  parameter int READ_INTERVAL = 10
) (
  input  logic [29:0] in,   // {load_fine_b, load_len_b, load_fine_a, load_len_a, load, track, seen_b, seen_a, rst_n, ref_clk}
  output logic [30:0] out   // {dll_lock, detect_b, detect_a, clear_b, clear_a, thr_on_b, thr_on_a, fine_b, len_b, fine_a, len_a}
);

  logic             ref_clk;
  logic             rst_n;
  logic             seen_a;
  logic             seen_b;
  logic             track;
  logic             load;
  logic [3:0]       load_len_a;
  logic [7:0]       load_fine_a;
  logic [3:0]       load_len_b;
  logic [7:0]       load_fine_b;
  logic             busy;
  logic             failed;
  logic [7:0][12:0] tap_ratio;
  logic [7:0][12:0] tap_inverse;

  assign {load_fine_b, load_len_b, load_fine_a, load_len_a, load, track, seen_b, seen_a, rst_n, ref_clk} = in;

  // The bench loads its start codes, so the search is never started.
  wale_detector #(.READ_INTERVAL(READ_INTERVAL)) detector (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .seen_a      (seen_a),
    .seen_b      (seen_b),
    .track       (track),
    .acquire     (1'b0),
    .load        (load),
    .load_len_a  (load_len_a),
    .load_fine_a (load_fine_a),
    .load_len_b  (load_len_b),
    .load_fine_b (load_fine_b),
    .len_a       (out[3:0]),
    .fine_a      (out[11:4]),
    .len_b       (out[15:12]),
    .fine_b      (out[23:16]),
    .thr_on_a    (out[24]),
    .thr_on_b    (out[25]),
    .clear_a     (out[26]),
    .clear_b     (out[27]),
    .detect_a    (out[28]),
    .detect_b    (out[29]),
    .busy        (busy),
    .failed      (failed),
    .dll_lock    (out[30]),
    .tap_ratio   (tap_ratio),
    .tap_inverse (tap_inverse)
  );

  wire unused = &{1'b0, busy, failed, tap_ratio, tap_inverse, 1'b0};

endmodule
