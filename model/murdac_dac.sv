// Murdac weighted DAC model

`timescale 1ns / 1ps

module murdac_dac #(
    parameter real CLOCK_HZ = 6.25e6
) (
    input  logic        clk,
    input  logic [31:0] therm,
    input  logic [6:0]  diffa,
    input  logic [6:0]  diffb,
    output real         i_main,
    output real         i_total,
    output real         i_average
);

    localparam int  UNITS = 32;
    localparam int  BITS = 7;
    localparam real PI = 3.14159265358979323846;
    localparam real CLOCK_NS = 1e9 / CLOCK_HZ;

    // The DAC's noise is 36 unit shares, each with the one-unit density of the weights file:
    // 32 main units, and per element the MSB and the LSB group with its dummy, each of which
    // has a unit's devices on one degeneration resistor. The shares are taken as independent,
    // which slightly overstates the LSB group's shared resistor. The bias noise reaches every
    // main unit alike, so it is a separate common term times the signed code 2m - 32.
    localparam int  MAIN_SHARES = 32;
    localparam int  DIFF_SHARES = 4;

    // 1/f part as one-pole lowpass noises three to a decade, from 1 Hz to 100 kHz
    // Each lowpass is updated at 50 to 100 times its pole and held between updates,
    // which keeps the generator to about two normal draws a sample.
    localparam int  POLES = 16;
    localparam real LOWEST_POLE_HZ = 1.0;
    localparam real POLE_RATIO = 2.154434690031884;
    localparam real UPDATES_PER_POLE = 50.0;

    // Measured currents in uA
    real unit_source [UNITS];
    real unit_sink [UNITS];
    real a_source [BITS];
    real a_sink [BITS];
    real b_source [BITS];
    real b_sink [BITS];
    real dummy;
    real noise_floor_pa;
    real noise_corner_hz;
    real bias_floor_pa;
    real bias_corner_hz;

    // Edge terms per switching quad: loss in ns of output level, charge in fC
    int  edges_on;
    real quad_loss_main_ns, quad_loss_msb_ns, quad_loss_lsb_ns;
    real quad_charge_main_fc, quad_charge_msb_fc, quad_charge_lsb_fc;

    // Noise generator
    int              noise_on;
    longint unsigned state;
    real             white_sigma_main, white_sigma_diff, white_sigma_bias;
    real             flicker_sigma_main, flicker_sigma_diff, flicker_sigma_bias;
    real             pole_decay [POLES];
    real             pole_gain [POLES];
    int              pole_stride [POLES];
    int              sample_count;
    bit              spare_ready;
    real             spare;
    real             flicker_main [POLES];
    real             flicker_diff [POLES];
    real             flicker_bias [POLES];

    // Signed sums of the weights, looked up by byte of therm and by element code
    // Summing bit by bit costs Icarus most of a record's time, so the sums are tabled once.
    real main_table [4][256];
    real element_a_table [128];
    real element_b_table [128];

    real main_sum, element_a, element_b, noise_main, noise_diff, noise_bias;
    real settled, settled_previous, level, edge_fc;
    int  units_on, switched_main, switched_msb, switched_lsb;
    bit  primed = 1'b0;
    logic [31:0] therm_previous;
    logic [6:0]  diffa_previous, diffb_previous;
    logic [31:0] therm_changed;
    logic [6:0]  diffa_changed, diffb_changed;

    // Draw a uniform number in (0, 1) from 53 bits of splitmix64
    // The steps are written out here, because an Icarus function call costs more than they do.
    function automatic real uniform();
        longint unsigned bits;
        state = state + 64'h9E37_79B9_7F4A_7C15;
        bits = state;
        bits = (bits ^ (bits >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        bits = (bits ^ (bits >> 27)) * 64'h94D0_49BB_1331_11EB;
        bits = (bits ^ (bits >> 31)) >> 11;
        return (real'(bits) + 0.5) / 9007199254740992.0;
    endfunction

    // Draw a standard normal number (Box-Muller, two at a time)
    function automatic real normal();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // Store one weight line
    // Icarus compares strings in if but not in case, so the names are tested in turn.
    task automatic take(string name, int index, real value, output bit known);
        known = 1'b1;
        if (name == "unit_source" && index < UNITS) unit_source[index] = value;
        else if (name == "unit_sink" && index < UNITS) unit_sink[index] = value;
        else if (name == "a_source" && index < BITS) a_source[index] = value;
        else if (name == "a_sink" && index < BITS) a_sink[index] = value;
        else if (name == "b_source" && index < BITS) b_source[index] = value;
        else if (name == "b_sink" && index < BITS) b_sink[index] = value;
        else if (name == "dummy" && index == 0) dummy = value;
        else if (name == "noise_floor_pa" && index == 0) noise_floor_pa = value;
        else if (name == "noise_corner_hz" && index == 0) noise_corner_hz = value;
        else if (name == "bias_floor_pa" && index == 0) bias_floor_pa = value;
        else if (name == "bias_corner_hz" && index == 0) bias_corner_hz = value;
        else known = 1'b0;
    endtask

    // Load the weights file
    // tools/murdac_model.py checks the file strictly first; this only refuses what it cannot read.
    task automatic load(string path);
        int    file, count, index, lines;
        string text, name;
        real   value;
        bit    known;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "murdac_dac: cannot open weights %s", path);
        lines = 0;
        while (!$feof(file)) begin
            text = "";
            if ($fgets(text, file) == 0) break;
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n") continue;
            count = $sscanf(text, "%s %d %f", name, index, value);
            if (count != 3)
                $fatal(1, "murdac_dac: weights %s is garbled: %s", path, text);
            take(name, index, value, known);
            if (!known)
                $fatal(1, "murdac_dac: weights %s has an unknown entry: %s", path, text);
            lines++;
        end
        $fclose(file);
        if (lines != 2 * UNITS + 4 * BITS + 5)
            $fatal(1, "murdac_dac: weights %s has %0d entries, %0d expected", path, lines,
                   2 * UNITS + 4 * BITS + 5);
    endtask

    // Store one edge term
    task automatic take_edge(string name, real value, output bit known);
        known = 1'b1;
        if (name == "quad_loss_main_ns") quad_loss_main_ns = value;
        else if (name == "quad_loss_msb_ns") quad_loss_msb_ns = value;
        else if (name == "quad_loss_lsb_ns") quad_loss_lsb_ns = value;
        else if (name == "quad_charge_main_fc") quad_charge_main_fc = value;
        else if (name == "quad_charge_msb_fc") quad_charge_msb_fc = value;
        else if (name == "quad_charge_lsb_fc") quad_charge_lsb_fc = value;
        else known = 1'b0;
    endtask

    // Load the edge terms file
    // tools/murdac_model.py checks the file strictly first; this only refuses what it cannot read.
    task automatic load_edges(string path);
        int    file, count, lines;
        string text, name;
        real   value;
        bit    known;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "murdac_dac: cannot open edge terms %s", path);
        lines = 0;
        while (!$feof(file)) begin
            text = "";
            if ($fgets(text, file) == 0) break;
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n") continue;
            count = $sscanf(text, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "murdac_dac: edge terms %s are garbled: %s", path, text);
            take_edge(name, value, known);
            if (!known)
                $fatal(1, "murdac_dac: edge terms %s have an unknown entry: %s", path, text);
            lines++;
        end
        $fclose(file);
        if (lines != 6)
            $fatal(1, "murdac_dac: edge terms %s have %0d entries, 6 expected", path, lines);
    endtask

    // Size the generator from the one-unit density S(f) = floor^2 (1 + corner / f)
    // White noise held for a clock period has variance S fs / 2. Lorentzians with poles a
    // ratio r apart and equal variances S corner ln(r) sum to S corner / f between the poles.
    task automatic size_noise(int seed);
        real floor_density, pole_hz;
        // uA^2/Hz, as 1 pA is 1e-6 uA
        floor_density = (noise_floor_pa * 1e-6) ** 2;
        white_sigma_main = $sqrt(MAIN_SHARES * floor_density * CLOCK_HZ / 2.0);
        white_sigma_diff = $sqrt(DIFF_SHARES * floor_density * CLOCK_HZ / 2.0);
        flicker_sigma_main = $sqrt(MAIN_SHARES * floor_density * noise_corner_hz * $ln(POLE_RATIO));
        flicker_sigma_diff = $sqrt(DIFF_SHARES * floor_density * noise_corner_hz * $ln(POLE_RATIO));
        floor_density = (bias_floor_pa * 1e-6) ** 2;
        white_sigma_bias = $sqrt(floor_density * CLOCK_HZ / 2.0);
        flicker_sigma_bias = $sqrt(floor_density * bias_corner_hz * $ln(POLE_RATIO));
        state = longint'(seed);
        spare_ready = 1'b0;
        sample_count = 0;
        for (int pole = 0; pole < POLES; pole++) begin
            pole_hz = LOWEST_POLE_HZ * POLE_RATIO ** pole;
            pole_stride[pole] = 1;
            while (2.0 * pole_stride[pole] * UPDATES_PER_POLE * pole_hz <= CLOCK_HZ)
                pole_stride[pole] *= 2;
            pole_decay[pole] = $exp(-2.0 * PI * pole_hz * pole_stride[pole] / CLOCK_HZ);
            pole_gain[pole] = $sqrt(1.0 - pole_decay[pole] ** 2);
            // start each lowpass in its stationary state
            flicker_main[pole] = flicker_sigma_main * normal();
            flicker_diff[pole] = flicker_sigma_diff * normal();
            flicker_bias[pole] = 0.0;
            if (bias_floor_pa > 0.0) flicker_bias[pole] = flicker_sigma_bias * normal();
        end
    endtask

    // Table every signed sum of the loaded weights
    task automatic tabulate();
        for (int group = 0; group < 4; group++)
            for (int code = 0; code < 256; code++) begin
                main_table[group][code] = 0.0;
                for (int k = 0; k < 8; k++)
                    main_table[group][code] += (code[k] ? 1.0 : -1.0)
                                               * (unit_source[8 * group + k] + unit_sink[8 * group + k]);
            end
        for (int code = 0; code < 128; code++) begin
            element_a_table[code] = 0.0;
            element_b_table[code] = 0.0;
            for (int k = 0; k < BITS; k++) begin
                element_a_table[code] += (code[k] ? 1.0 : -1.0) * (a_source[k] + a_sink[k]);
                element_b_table[code] += (code[k] ? 1.0 : -1.0) * (b_source[k] + b_sink[k]);
            end
        end
    endtask

    string weights_path, edges_path;
    int    seed;

    initial begin
        if (!$value$plusargs("weights=%s", weights_path) || weights_path.len() == 0)
            $fatal(1, "murdac_dac: +weights=PATH is missing");
        load(weights_path);
        tabulate();

        // Take the edge terms, which only the ideal record leaves out with +edges=none
        if (!$value$plusargs("edges=%s", edges_path) || edges_path.len() == 0)
            $fatal(1, "murdac_dac: +edges=PATH is missing (none for no edge terms)");
        edges_on = (edges_path == "none") ? 0 : 1;
        if (edges_on) load_edges(edges_path);

        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (noise_on != 0) size_noise(seed);
        i_main = 0.0;
        i_total = 0.0;
        i_average = 0.0;
    end

    // Draw one sample of noise in uA, the bias part per unit of signed code
    // The bias part draws nothing when its floor is zero, so the unit noise keeps its sequence.
    task automatic draw_noise(output real main_part, output real diff_part, output real bias_part);
        main_part = white_sigma_main * normal();
        diff_part = white_sigma_diff * normal();
        bias_part = 0.0;
        if (bias_floor_pa > 0.0) bias_part = white_sigma_bias * normal();
        for (int pole = 0; pole < POLES; pole++) begin
            if (sample_count % pole_stride[pole] == 0) begin
                flicker_main[pole] = pole_decay[pole] * flicker_main[pole]
                                     + pole_gain[pole] * flicker_sigma_main * normal();
                flicker_diff[pole] = pole_decay[pole] * flicker_diff[pole]
                                     + pole_gain[pole] * flicker_sigma_diff * normal();
                if (bias_floor_pa > 0.0)
                    flicker_bias[pole] = pole_decay[pole] * flicker_bias[pole]
                                         + pole_gain[pole] * flicker_sigma_bias * normal();
            end
            main_part += flicker_main[pole];
            diff_part += flicker_diff[pole];
            bias_part += flicker_bias[pole];
        end
        sample_count++;
    endtask

    // Switch with the retiming latches at the falling edge
    // The DIFF-DAC is wired crossed, so its elements subtract. Both dummies end on outp.
    always @(negedge clk) begin
        main_sum = main_table[0][therm[7:0]] + main_table[1][therm[15:8]]
                   + main_table[2][therm[23:16]] + main_table[3][therm[31:24]];

        // Each element gives E = sum of (2 b - 1)(I_source + I_sink)
        element_a = element_a_table[diffa];
        element_b = element_b_table[diffb];

        // Add the unit noise and the common bias noise
        units_on = $countones(therm);
        noise_main = 0.0;
        noise_diff = 0.0;
        noise_bias = 0.0;
        if (noise_on != 0) draw_noise(noise_main, noise_diff, noise_bias);
        i_main = main_sum + noise_main + (2 * units_on - UNITS) * noise_bias;
        i_total = i_main - (element_a + element_b) + dummy + noise_diff;

        // Count the quads that switch at this edge
        // The swapper flips every bit of an element between samples when D holds still,
        // so all 14 DIFF-DAC quads switch at most edges.
        switched_main = 0;
        switched_msb = 0;
        switched_lsb = 0;
        // Icarus 13 miscounts $countones of an expression (design notes), so each XOR is stored first.
        if (primed) begin
            therm_changed = therm ^ therm_previous;
            diffa_changed = diffa ^ diffa_previous;
            diffb_changed = diffb ^ diffb_previous;
            switched_main = $countones(therm_changed);
            switched_msb = diffa_changed[BITS - 1] + diffb_changed[BITS - 1];
            switched_lsb = $countones(diffa_changed) + $countones(diffb_changed) - switched_msb;
        end

        // Add the edge charge to the period average, at the mean settled level across the edge
        settled = main_sum - (element_a + element_b) + dummy;
        edge_fc = 0.0;
        if (primed && edges_on != 0) begin
            level = 0.5 * (settled + settled_previous);
            edge_fc = switched_main * (quad_charge_main_fc - quad_loss_main_ns * level)
                      + switched_msb * (quad_charge_msb_fc - quad_loss_msb_ns * level)
                      + switched_lsb * (quad_charge_lsb_fc - quad_loss_lsb_ns * level);
        end
        i_average = i_total + edge_fc / CLOCK_NS;

        // Keep this edge's state once the selection has left X
        // Icarus reads $isunknown of a concatenation of ports as unknown, so each is tested alone.
        if (!$isunknown(therm) && !$isunknown(diffa) && !$isunknown(diffb)) begin
            primed = 1'b1;
            therm_previous = therm;
            diffa_previous = diffa;
            diffb_previous = diffb;
            settled_previous = settled;
        end
    end

endmodule
