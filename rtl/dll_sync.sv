// ----------------------------------------------------------------------------
// dll_sync.sv            two-flop synchroniser
// ----------------------------------------------------------------------------

module dll_sync #(
    parameter bit RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic [1:0] pipe;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pipe <= {2{RESET_VALUE}};
        else        pipe <= {pipe[0], d};

    assign q = pipe[1];

endmodule
