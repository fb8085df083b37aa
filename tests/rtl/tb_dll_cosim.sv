// ----------------------------------------------------------------------------
// tb_dll_cosim.sv        d_cosim wrapper and its bench start state
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module tb_dll_cosim;

    localparam int PERIOD = 12500;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [9:1]  smp = 9'b000001111;
    logic        tail = 1'b0;
    logic [31:0] digital_in;
    logic [19:0] digital_out;

    // registers at reset, pclk and ref_in from clk, rails clear
    assign digital_in = {8'd0, 4'd0, 3'b000, rst_n, clk, clk, 2'b00, tail, smp, rst_n, clk};

    dll_ctrl_cosim dut (
        .digital_in  (digital_in),
        .digital_out (digital_out)
    );

    always #(PERIOD / 2) clk = ~clk;
    always @(negedge clk) tail <= ~tail;

    logic       force_up;
    logic       pd_rst;
    logic       vctl_preset;
    logic       dcc_preset;
    logic [2:0] band;
    logic       lock;

    assign force_up    = digital_out[0];
    assign pd_rst      = digital_out[3];
    assign vctl_preset = digital_out[4];
    assign dcc_preset  = digital_out[5];
    assign band        = digital_out[8:6];
    assign lock        = digital_out[9];

    // ========================================================================
    // Cases
    // ========================================================================

    `include "tb_report.svh"

    initial begin
        bit    start_acquire;
        bit    early;
        int    start_band;
        string name;
        int    lock_cycles;

        // with +band_from_file the wrapper reads the band from start_band.txt,
        // and +expect_band tells this bench what the file holds
        start_acquire = $test$plusargs("start_acquire");
        early         = $test$plusargs("expect_early");
        if ($test$plusargs("band_from_file")) begin
            if (!$value$plusargs("expect_band=%d", start_band)) start_band = -1;
            name = $sformatf("cosim_start_acquire_band_%0d_from_file", start_band);
            if (early) name = {name, "_early"};
        end else begin
            if (!$value$plusargs("band=%d", start_band)) start_band = 0;
            if (start_acquire) name = $sformatf("cosim_start_acquire_band_%0d", start_band);
            else               name = "cosim_start_reset";
        end

        // band 0 and the corrector preset in reset, unless the file asks for
        // the early start
        repeat (3) @(posedge clk);
        report({name, "_in_reset"},
               band == (early ? 3'(start_band) : 3'd0) && dcc_preset == !early,
               $sformatf("band %0d dcc_preset %b in reset", band, dcc_preset));
        #(PERIOD / 4);
        rst_n = 1'b1;

        // first rising edge after reset, then just after it
        @(posedge clk);
        #10;
        if (start_acquire)
            report(name, band == 3'(start_band) && !vctl_preset && !pd_rst && !force_up,
                   $sformatf("band %0d vctl_preset %b pd_rst %b one edge after reset",
                             band, vctl_preset, pd_rst));
        else
            report(name, band == 3'd0 && vctl_preset && pd_rst,
                   $sformatf("band %0d vctl_preset %b pd_rst %b one edge after reset",
                             band, vctl_preset, pd_rst));

        // A locked word gives lock after the whole sequence, or 66 cycles after
        // the start state, because the rail synchronisers leave reset reading
        // vctl outside the window for two cycles.
        lock_cycles = 0;
        while (lock !== 1'b1 && lock_cycles < 400) begin
            @(posedge clk);
            #10;
            lock_cycles = lock_cycles + 1;
        end
        report({name, "_lock"},
               lock === 1'b1 && !$isunknown(digital_out)
               && (start_acquire ? lock_cycles == 66 : lock_cycles > 64 + 36 + 64),
               $sformatf("lock after %0d cycles, outputs %h", lock_cycles, digital_out));

        $display("tb_dll_cosim: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
