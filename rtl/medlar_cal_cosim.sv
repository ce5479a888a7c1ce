// Single-vector wrapper of medlar_cal for the ngspice d_cosim model.
`timescale 1ns / 1ps

module medlar_cal_cosim (
  input  logic [4:0] din,   // {cal_req, pd, hit, rst_n, clk}
  output logic [7:0] dout   // {cal_fault, cal_done, code}
);

  logic [5:0] code;
  logic       cal_done;
  logic       cal_fault;

  medlar_cal cal (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .hit      (din[2]),
    .pd       (din[3]),
    .cal_req  (din[4]),
    .code     (code),
    .cal_done (cal_done),
    .cal_fault(cal_fault)
  );

  assign dout = {cal_fault, cal_done, code};

endmodule
