// ----------------------------------------------------------------------------
// seabias_sar_cosim.sv  d_cosim wrapper of the SAR logic
// ----------------------------------------------------------------------------

// vlnggen does not keep the port order of the top module, so the pins travel
// as one input and one output vector. d_cosim lists the most significant bit
// first.
module seabias_sar_cosim (
    input  logic [4:0]  din,
    output logic [11:0] dout
);

    seabias_sar sar (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .pd      (din[2]),
        .cmp     (din[3]),
        .icalen  (din[4]),
        .code    (dout[5:0]),
        .half    (dout[6]),
        .strobe  (dout[7]),
        .done    (dout[8]),
        .sat     (dout[9]),
        .cmp_pd  (dout[10]),
        .ical_on (dout[11])
    );

endmodule
