// Murdac element selection reference

// Include inside a module. The functions carry no state, so the caller keeps
// D[n-1], the sample parity and the pointer, and restarts them at reset with
// D[-1] = 64, the first sample even and the pointer at 0.

localparam int MURDAC_UNITS = 32;

// Selection modes, with 3 behaving as fixed
localparam int MURDAC_MODE_FIXED  = 0;
localparam int MURDAC_MODE_ROTATE = 1;
localparam int MURDAC_MODE_DWA    = 2;

// Mid scale at reset, with D[-1] the code that element B's first sample inverts
localparam int         MURDAC_RESET_UNITS = 16;
localparam logic [6:0] MURDAC_RESET_A = 7'd64;
localparam logic [6:0] MURDAC_RESET_B = 7'd63;
localparam logic [6:0] MURDAC_RESET_D = 7'd64;
localparam int         MURDAC_RESET_POINTER = 0;

// Count units that a main code turns on
function automatic int murdac_units(input int main_code);
    return main_code > MURDAC_UNITS ? MURDAC_UNITS : (main_code < 0 ? 0 : main_code);
endfunction

// Flag main codes above full scale
function automatic bit murdac_overrange(input int main_code);
    return main_code > MURDAC_UNITS;
endfunction

// Tell whether a mode starts its arc at the pointer
function automatic bit murdac_moving(input int mode);
    return mode == MURDAC_MODE_ROTATE || mode == MURDAC_MODE_DWA;
endfunction

// Give the units on for one sample
// The arc starts at unit 0 in the fixed mode and at the pointer in the
// others, and wraps from unit 31 to unit 0.
function automatic logic [31:0] murdac_therm(input int pointer, input int main_code, input int mode);
    logic [31:0] therm;
    int first;
    therm = '0;
    first = murdac_moving(mode) ? pointer : 0;
    for (int unit = 0; unit < murdac_units(main_code); unit++)
        therm[(first + unit) % MURDAC_UNITS] = 1'b1;
    return therm;
endfunction

// Give the pointer for the next sample
// The fixed mode holds the pointer where the last mode left it, and an
// overrange code moves the dwa pointer by the clamped count of 32.
function automatic int murdac_next_pointer(input int pointer, input int main_code, input int mode);
    case (mode)
        MURDAC_MODE_ROTATE: return (pointer + 1) % MURDAC_UNITS;
        MURDAC_MODE_DWA:    return (pointer + murdac_units(main_code)) % MURDAC_UNITS;
        default:            return pointer;
    endcase
endfunction

// Give element A's code
function automatic logic [6:0] murdac_element_a(input logic [6:0] d_now, input logic [6:0] d_last,
                                                 input bit odd);
    return odd ? ~d_last : d_now;
endfunction

// Give element B's code
function automatic logic [6:0] murdac_element_b(input logic [6:0] d_now, input logic [6:0] d_last,
                                                 input bit odd);
    return odd ? d_now : ~d_last;
endfunction
