// mendac control logic for d_cosim

module mendac_ctrl_cosim (
    input  logic [12:0] din,
    output logic [22:0] dout
);

    mendac_ctrl ctrl (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .pd        (din[2]),
        .load      (din[3]),
        .code      (din[11:4]),
        .half_scale(din[12]),
        .th        (dout[14:0]),
        .b         (dout[18:15]),
        .en_a      (dout[19]),
        .kick      (dout[20]),
        .ready     (dout[21]),
        .half_a    (dout[22])
    );

endmodule
