// ----------------------------------------------------------------------------
// dll_regs.sv            APB register block
// ----------------------------------------------------------------------------

module dll_regs (
    input  logic       pclk,
    input  logic       presetn,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       enable,
    output logic       manual,
    output logic [2:0] manual_band,
    output logic       restart_toggle,
    input  logic [2:0] band,
    input  logic [2:0] step,
    input  logic [7:0] status,
    input  logic [9:1] word
);

    localparam logic [3:0] ADDR_CONTROL   = 4'h0;
    localparam logic [3:0] ADDR_BAND      = 4'h1;
    localparam logic [3:0] ADDR_STATUS    = 4'h2;
    localparam logic [3:0] ADDR_WORD_LOW  = 4'h3;
    localparam logic [3:0] ADDR_WORD_HIGH = 4'h4;

    assign pready = 1'b1;

    // ========================================================================
    // Writes
    // ========================================================================

    logic write_access;

    assign write_access = psel && penable && pwrite;

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            enable         <= 1'b1;
            manual         <= 1'b0;
            manual_band    <= 3'd0;
            restart_toggle <= 1'b0;
        end else if (write_access && paddr == ADDR_CONTROL) begin
            enable      <= pwdata[0];
            manual      <= pwdata[1];
            manual_band <= pwdata[4:2];
            if (pwdata[7]) restart_toggle <= ~restart_toggle;
        end

    // ========================================================================
    // Reads
    // ========================================================================

    // prdata is loaded in the setup phase, so it is valid through the access
    // phase with no wait state
    logic [7:0] read_value;
    logic [7:0] word_low;
    logic [7:0] word_high;

    assign word_low  = word[8:1];
    assign word_high = {7'd0, word[9]};

    always_comb
        case (paddr)
            ADDR_CONTROL:   read_value = {3'b000, manual_band, manual, enable};
            ADDR_BAND:      read_value = {1'b0, step, 1'b0, band};
            ADDR_STATUS:    read_value = status;
            ADDR_WORD_LOW:  read_value = word_low;
            ADDR_WORD_HIGH: read_value = word_high;
            default:        read_value = 8'd0;
        endcase

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn)                         prdata <= 8'd0;
        else if (psel && !penable && !pwrite) prdata <= read_value;

endmodule
