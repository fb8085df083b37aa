// ----------------------------------------------------------------------------
// dll_ctrl_cosim.sv      dll_ctrl with vector ports for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

// d_cosim maps the first node of each list to the vector's MSB
module dll_ctrl_cosim (
    input  logic [12:0] digital_in,
    output logic [5:0]  digital_out
);

    dll_ctrl core (
        .clk      (digital_in[0]),
        .rst_n    (digital_in[1]),
        .rail_hi  (digital_in[2]),
        .rail_lo  (digital_in[3]),
        .smp      (digital_in[12:4]),
        .force_up (digital_out[5]),
        .force_dn (digital_out[4]),
        .ovr      (digital_out[3]),
        .pd_rst   (digital_out[2]),
        .lock     (digital_out[1]),
        .timeout  (digital_out[0])
    );

endmodule
