// ----------------------------------------------------------------------------
// dll_pkg.sv             sequencer steps and override modes
// ----------------------------------------------------------------------------

package dll_pkg;

    typedef enum logic [2:0] {
        STEP_WAIT    = 3'd0,
        STEP_SEARCH  = 3'd1,
        STEP_PRESET  = 3'd2,
        STEP_ACQUIRE = 3'd3,
        STEP_PARK    = 3'd4
    } step_t;

    typedef enum logic [1:0] {
        MODE_TRACK = 2'd0,
        MODE_OVER  = 2'd1,
        MODE_UNDER = 2'd2
    } mode_t;

    typedef enum logic [1:0] {
        FLAG_NONE  = 2'd0,
        FLAG_OVER  = 2'd1,
        FLAG_UNDER = 2'd2
    } flag_t;

endpackage
