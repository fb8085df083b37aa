// ----------------------------------------------------------------------------
// dll_ctrl_cosim.sv      dll_ctrl with vector ports for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

// d_cosim maps the first node of each list to the vector's MSB
module dll_ctrl_cosim
    import dll_pkg::*;
(
    input  logic [31:0] digital_in,
    output logic [19:0] digital_out
);

    logic       clk;
    logic       rst_n;
    logic [2:0] band;
    logic       dcc_preset;
    logic       early_start = 1'b0;
    int         start_band;

    assign clk   = digital_in[0];
    assign rst_n = digital_in[1];

    dll_ctrl core (
        .clk         (clk),
        .rst_n       (rst_n),
        .smp         (digital_in[10:2]),
        .tail        (digital_in[11]),
        .rail_lo     (digital_in[12]),
        .rail_hi     (digital_in[13]),
        .ref_in      (digital_in[14]),
        .pclk        (digital_in[15]),
        .presetn     (digital_in[16]),
        .psel        (digital_in[17]),
        .penable     (digital_in[18]),
        .pwrite      (digital_in[19]),
        .paddr       (digital_in[23:20]),
        .pwdata      (digital_in[31:24]),
        .force_up    (digital_out[0]),
        .force_dn    (digital_out[1]),
        .ovr         (digital_out[2]),
        .pd_rst      (digital_out[3]),
        .vctl_preset (digital_out[4]),
        .dcc_preset  (dcc_preset),
        .band        (band),
        .lock        (digital_out[9]),
        .cal_fail    (digital_out[10]),
        .pready      (digital_out[11]),
        .prdata      (digital_out[19:12])
    );

    // ========================================================================
    // Bench start state
    // ========================================================================

    // With +start_acquire the core leaves reset on the first rising clk edge
    // already acquiring in band +band=N, presets and detector reset released.
    // The state is written 1 ps after that edge. A deck whose band follows
    // the corner gives +band_from_file instead and writes the band code into
    // start_band.txt in its run folder before the analysis starts. ngspice
    // reads an = inside a sim_args string as a parameter expression, so the
    // file's name cannot be passed.
    //
    // A second code of 1 in the file puts the start band on the outputs at
    // time 0 and keeps the corrector's preset low through reset, so the
    // corrector runs from the controls that the deck presets. ngspice solves
    // the operating point before Icarus starts, so the line still starts
    // from band 0, but the band is in place before the first edge reaches
    // the line. A band switched when the core starts reaches the line while
    // the first compared edge is in it, and moves phi0 through the band load
    // of the first stages. Controls shorted in reset must move apart by
    // about 66 mV at 40 MHz once it ends, and move phi0 by up to 1.4 ns a
    // cycle while they do.
    int    band_fd;
    int    early;
    int    found;
    string line;
    string second;

    assign digital_out[5]   = early_start ? 1'b0 : dcc_preset;
    assign digital_out[8:6] = early_start ? 3'(start_band) : band;

    initial begin
        if ($test$plusargs("start_acquire")) begin
            if ($test$plusargs("band_from_file")) begin
                band_fd = $fopen("start_band.txt", "r");
                if (band_fd == 0) $fatal(1, "dll_ctrl_cosim: cannot open start_band.txt");
                if ($fgets(line, band_fd) == 0)
                    $fatal(1, "dll_ctrl_cosim: start_band.txt is empty");
                $fclose(band_fd);
                found = $sscanf(line, "%d %s", start_band, second);
                if (found < 1)
                    $fatal(1, "dll_ctrl_cosim: no band code in start_band.txt");
                if (found == 1 || second == "0") early = 0;
                else if (second == "1")         early = 1;
                else $fatal(1, "dll_ctrl_cosim: second code in start_band.txt is not 0 or 1");
            end else if (!$value$plusargs("band=%d", start_band)) begin
                start_band = 0;
            end
            if (start_band < 0 || start_band > 7)
                $fatal(1, "dll_ctrl_cosim: band %0d outside 0 to 7", start_band);
            $display("dll_ctrl_cosim: start in acquisition, band %0d%s", start_band,
                     early ? ", on the outputs from time 0, corrector preset low" : "");
            early_start = early != 0;

            @(posedge rst_n);
            @(posedge clk);
            #1;
            core.reset_pipe       = 2'b11;
            core.loop.step        = STEP_ACQUIRE;
            core.loop.mode        = MODE_TRACK;
            core.loop.band        = 3'(start_band);
            core.loop.count       = '0;
            core.loop.force_up    = 1'b0;
            core.loop.force_dn    = 1'b0;
            core.loop.ovr         = 1'b0;
            core.loop.pd_rst      = 1'b0;
            core.loop.vctl_preset = 1'b0;
            early_start           = 1'b0;
        end
    end

endmodule
