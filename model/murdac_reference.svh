// Murdac element selection reference

// Include inside a module. The functions carry no state, so the caller keeps
// D[n-1] and the sample parity, and restarts them at reset with D[-1] = 64 and
// the first sample even.

localparam int MURDAC_UNITS = 32;

// Mid scale at reset, with D[-1] the code that element B's first sample inverts
localparam int         MURDAC_RESET_UNITS = 16;
localparam logic [6:0] MURDAC_RESET_A = 7'd64;
localparam logic [6:0] MURDAC_RESET_B = 7'd63;
localparam logic [6:0] MURDAC_RESET_D = 7'd64;

// Count units that a main code turns on
function automatic int murdac_units(input int main_code);
    return main_code > MURDAC_UNITS ? MURDAC_UNITS : (main_code < 0 ? 0 : main_code);
endfunction

// Flag main codes above full scale
function automatic bit murdac_overrange(input int main_code);
    return main_code > MURDAC_UNITS;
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
