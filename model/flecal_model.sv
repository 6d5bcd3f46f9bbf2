// Flecal real-number model
`timescale 1ns / 1ps

module flecal_model (
    input  logic [11:0] bits,
    input  logic        term,
    input  logic [9:0]  sub,
    input  logic [8:0]  trim,
    input  logic        sense,
    input  logic        store,
    input  logic        swap,
    input  logic        strobe,
    output logic        dout,
    output real         out_p,
    output real         out_n,
    output real         sum_p,
    output real         sum_n
);

    localparam int NODES = 11;
    localparam int LEGS = 13;
    localparam int SUB_LEGS = 11;
    localparam int MAX_GAIN_POINTS = 9;
    localparam real PI = 3.14159265358979323846;

    // parameter file as read, one entry a line
    string path;
    string entry_name [$];
    string entry_value [$];
    int    entry_line [$];
    int    entry_used [$];

    // parameters
    string corner;
    int    seed;
    real   vcm;
    real   leg_conductance [LEGS];
    real   series_conductance [NODES];
    real   rf_p, rf_n;
    real   sub_bias;
    real   sub_current [SUB_LEGS];
    int    gain_points;
    real   gain_value [MAX_GAIN_POINTS];
    real   gain_output [MAX_GAIN_POINTS];
    real   ota_offset, trim_step;
    real   sense_ratio, cmfb_offset;
    real   comp_offset, comp_noise, dac_noise;
    real   decision_noise;
    logic  loaded = 1'b0;

    // text checks
    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic bit is_integer(string text);
        int start;
        start = (text.len() > 0 && (text[0] == "+" || text[0] == "-")) ? 1 : 0;
        if (text.len() <= start)
            return 0;
        for (int i = start; i < text.len(); i++)
            if (!is_digit(text[i]))
                return 0;
        return 1;
    endfunction

    // A number is [sign] digits [. digits] [e [sign] digits] with at least one mantissa digit.
    // $sscanf alone would take the leading number of "1.2x" and drop the rest.
    function automatic bit is_number(string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return i == text.len();
    endfunction

    // entry lookup
    function automatic int find(string name);
        for (int i = 0; i < entry_name.size(); i++)
            if (entry_name[i] == name)
                return i;
        return -1;
    endfunction

    function automatic string take(string name);
        int index;
        index = find(name);
        if (index < 0)
            $fatal(1, "flecal_model: %s has no line for %s", path, name);
        entry_used[index] = 1;
        return entry_value[index];
    endfunction

    function automatic real take_real(string name);
        string text;
        real value;
        text = take(name);
        if (!is_number(text))
            $fatal(1, "flecal_model: %s:%0d: %s is '%s', not a number", path, entry_line[find(name)], name, text);
        void'($sscanf(text, "%g", value));
        return value;
    endfunction

    function automatic int take_integer(string name);
        string text;
        int value;
        text = take(name);
        if (!is_integer(text))
            $fatal(1, "flecal_model: %s:%0d: %s is '%s', not an integer", path, entry_line[find(name)], name, text);
        void'($sscanf(text, "%d", value));
        return value;
    endfunction

    function automatic real take_positive(string name);
        real value;
        value = take_real(name);
        if (value <= 0.0)
            $fatal(1, "flecal_model: %s: %s is %g, but it must be positive", path, name, value);
        return value;
    endfunction

    function automatic real take_not_negative(string name);
        real value;
        value = take_real(name);
        if (value < 0.0)
            $fatal(1, "flecal_model: %s: %s is %g, but it must not be negative", path, name, value);
        return value;
    endfunction

    // read the lines of the parameter file
    task automatic read_file();
        int file, number, count;
        string line, name, value, extra;
        int first;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "flecal_model: cannot open the parameter file %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            while (line.len() > 0 && is_space(line[line.len() - 1]))
                line = line.substr(0, line.len() - 2);
            first = 0;
            while (first < line.len() && is_space(line[first]))
                first++;
            if (first == line.len() || line[first] == "#")
                continue;
            count = $sscanf(line, "%s %s %s", name, value, extra);
            if (count != 2)
                $fatal(1, "flecal_model: %s:%0d: expected a name and one value: %s", path, number, line);
            if (find(name) >= 0)
                $fatal(1, "flecal_model: %s:%0d: %s repeats line %0d", path, number, name, entry_line[find(name)]);
            entry_name.push_back(name);
            entry_value.push_back(value);
            entry_line.push_back(number);
            entry_used.push_back(0);
        end
        $fclose(file);
    endtask

    // take every parameter, then refuse what was not taken
    task automatic take_parameters();
        corner = take("corner");
        seed = take_integer("seed");
        vcm = take_real("vcm_v");
        for (int k = 0; k < LEGS; k++)
            leg_conductance[k] = 1.0 / take_positive($sformatf("ladder_leg_ohm_%0d", k));
        for (int k = 0; k < NODES; k++)
            series_conductance[k] = 1.0 / take_positive($sformatf("ladder_series_ohm_%0d", k));
        rf_p = take_positive("ladder_rf_p_ohm");
        rf_n = take_positive("ladder_rf_n_ohm");
        sub_bias = take_positive("sub_bias_v");
        for (int k = 0; k < SUB_LEGS; k++)
            sub_current[k] = take_not_negative($sformatf("sub_current_a_%0d", k));

        gain_points = take_integer("ota_gain_points");
        if (gain_points < 1 || gain_points > MAX_GAIN_POINTS)
            $fatal(1, "flecal_model: %s: ota_gain_points is %0d, outside 1 to %0d", path, gain_points, MAX_GAIN_POINTS);
        for (int k = 0; k < gain_points; k++) begin
            gain_value[k] = take_positive($sformatf("ota_gain_%0d", k));
            gain_output[k] = take_real($sformatf("ota_gain_out_v_%0d", k));
            if (k > 0 && gain_output[k] <= gain_output[k - 1])
                $fatal(1, "flecal_model: %s: ota_gain_out_v_%0d does not rise above ota_gain_out_v_%0d", path, k, k - 1);
        end

        ota_offset = take_real("ota_offset_v");
        trim_step = take_real("ota_trim_step_v");
        sense_ratio = take_real("cmfb_sense_ratio");
        if (sense_ratio <= 0.0 || sense_ratio >= 1.0)
            $fatal(1, "flecal_model: %s: cmfb_sense_ratio is %g, outside 0 to 1", path, sense_ratio);
        cmfb_offset = take_real("cmfb_offset_v");
        comp_offset = take_real("comp_offset_v");
        comp_noise = take_not_negative("comp_noise_v");
        dac_noise = take_not_negative("dac_noise_v");

        for (int i = 0; i < entry_name.size(); i++)
            if (!entry_used[i])
                $fatal(1, "flecal_model: %s:%0d: unknown name %s", path, entry_line[i], entry_name[i]);
    endtask

    // comparator noise from its own generator, so that a seed repeats on any simulator
    logic [63:0] random_state;

    function automatic logic [63:0] next_random();
        logic [63:0] z;
        random_state = random_state + 64'h9E3779B97F4A7C15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic real uniform();
        return (real'(next_random() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        return radius * $cos(angle);
    endfunction

    // load the parameters at time 0
    initial begin
        int noise_seed;
        dout = 1'b0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "flecal_model: no parameter file; give +params=PATH");
        read_file();
        take_parameters();
        factor_ladder();
        if (!$value$plusargs("noise_seed=%d", noise_seed))
            noise_seed = seed;
        random_state = 64'(noise_seed);
        decision_noise = $sqrt(comp_noise * comp_noise + 2.0 * dac_noise * dac_noise);
        $display("flecal_model: %s, corner %s, seed %0d, noise seed %0d", path, corner, seed, noise_seed);
        loaded = 1'b1;
    end

    // OTA gain at a differential output, held at the end points
    function real ota_gain(real output_v);
        if (output_v <= gain_output[0])
            return gain_value[0];
        for (int k = 1; k < gain_points; k++)
            if (output_v <= gain_output[k])
                return gain_value[k - 1] + (gain_value[k] - gain_value[k - 1])
                       * (output_v - gain_output[k - 1]) / (gain_output[k] - gain_output[k - 1]);
        return gain_value[gain_points - 1];
    endfunction

    // ladder matrix, the same for every code: factor it once
    real pivot [NODES], upper [NODES], ratio [NODES];

    task factor_ladder();
        for (int k = 0; k < NODES; k++) begin
            pivot[k] = series_conductance[k] + leg_conductance[k] + (k > 0 ? series_conductance[k - 1] : 0.0);
            upper[k] = (k < NODES - 1) ? -series_conductance[k] : 0.0;
        end
        pivot[0] += leg_conductance[12];
        ratio[0] = 0.0;
        for (int k = 1; k < NODES; k++) begin
            ratio[k] = upper[k - 1] / pivot[k - 1];
            pivot[k] -= ratio[k] * upper[k - 1];
        end
    endtask

    // main ladder conductance matrix for one code: current drawn from each summing node
    real g_pp, g_pn, g_np, g_nn;
    real drive_p [NODES], drive_n [NODES];
    real node_p, node_n;
    logic on_p;

    // Keep each code's matrix, because the calibration and the sweeps return to the same codes
    // thousands of times, and the ladder does not change within a run.
    real cached_pp [8192], cached_pn [8192], cached_np [8192], cached_nn [8192];
    bit  cached [8192];

    task ladder_matrix(input logic [11:0] code, input logic termination);
        int key;
        key = {termination, code};
        if (cached[key]) begin
            g_pp = cached_pp[key];
            g_pn = cached_pn[key];
            g_np = cached_np[key];
            g_nn = cached_nn[key];
            return;
        end

        // node equations with sum_p at 1 V and sum_n at 0 V, then the reverse
        for (int k = 0; k < NODES; k++) begin
            drive_p[k] = code[k] ? leg_conductance[k] : 0.0;
            drive_n[k] = code[k] ? 0.0 : leg_conductance[k];
        end
        drive_p[0] += termination ? leg_conductance[12] : 0.0;
        drive_n[0] += termination ? 0.0 : leg_conductance[12];
        for (int k = 1; k < NODES; k++) begin
            drive_p[k] -= ratio[k] * drive_p[k - 1];
            drive_n[k] -= ratio[k] * drive_n[k - 1];
        end
        drive_p[NODES - 1] /= pivot[NODES - 1];
        drive_n[NODES - 1] /= pivot[NODES - 1];
        for (int k = NODES - 2; k >= 0; k--) begin
            drive_p[k] = (drive_p[k] - upper[k] * drive_p[k + 1]) / pivot[k];
            drive_n[k] = (drive_n[k] - upper[k] * drive_n[k + 1]) / pivot[k];
        end

        // leg currents out of each summing node; leg 11 ends at vss, the termination at node 0
        g_pp = 0.0;
        g_np = 0.0;
        g_pn = 0.0;
        g_nn = 0.0;
        for (int k = 0; k < LEGS; k++) begin
            node_p = (k < NODES) ? drive_p[k] : (k == 11) ? 0.0 : drive_p[0];
            node_n = (k < NODES) ? drive_n[k] : (k == 11) ? 0.0 : drive_n[0];
            on_p = (k < 12) ? code[k] : termination;
            if (on_p) begin
                g_pp += leg_conductance[k] * (1.0 - node_p);
                g_pn -= leg_conductance[k] * node_n;
            end else begin
                g_np -= leg_conductance[k] * node_p;
                g_nn += leg_conductance[k] * (1.0 - node_n);
            end
        end
        cached_pp[key] = g_pp;
        cached_pn[key] = g_pn;
        cached_np[key] = g_np;
        cached_nn[key] = g_nn;
        cached[key] = 1'b1;
    endtask

    // settled loop for the present inputs
    task settle();
        real load_p, load_n;
        real c11, c12, c21, c22;
        real e11, e12, e21, e22, f1, f2, determinant;
        real offset, gain, differential, previous;
        real v_sum_p, v_sum_n, v_out_p, v_out_n;
        logic settled;

        ladder_matrix(bits, term);

        // sub-ladder conductances, currents scaled from the bias point
        load_p = 0.0;
        load_n = sub_current[10];
        for (int k = 0; k < 10; k++)
            if (sub[k])
                load_p += sub_current[k];
            else
                load_n += sub_current[k];
        load_p /= sub_bias;
        load_n /= sub_bias;

        // outputs from the summing nodes through Rf
        c11 = 1.0 + rf_p * (g_pp + load_p);
        c12 = rf_p * g_pn;
        c21 = rf_n * g_np;
        c22 = 1.0 + rf_n * (g_nn + load_n);

        // CMFB row, then the OTA row with the gain at the last output
        offset = ota_offset + (real'(trim) - 256.0) * trim_step;
        e21 = sense_ratio * c11 + (1.0 - sense_ratio) * c21;
        e22 = sense_ratio * c12 + (1.0 - sense_ratio) * c22;
        f2 = vcm + cmfb_offset;
        differential = 0.0;
        settled = 1'b0;
        for (int iteration = 0; iteration < 20 && !settled; iteration++) begin
            gain = ota_gain(differential);
            e11 = c11 - c21 + gain;
            e12 = c12 - c22 - gain;
            f1 = -gain * offset;
            determinant = e11 * e22 - e12 * e21;
            v_sum_p = (f1 * e22 - e12 * f2) / determinant;
            v_sum_n = (e11 * f2 - e21 * f1) / determinant;
            v_out_p = c11 * v_sum_p + c12 * v_sum_n;
            v_out_n = c21 * v_sum_p + c22 * v_sum_n;
            previous = differential;
            differential = v_out_p - v_out_n;
            settled = iteration > 0 && differential - previous < 1e-13 && previous - differential < 1e-13;
        end
        if (!settled)
            $fatal(1, "flecal_model: the OTA gain table gives no settled output at code %0d, sub-ladder word %0d",
                   bits, sub);

        sum_p = v_sum_p;
        sum_n = v_sum_n;
        out_p = v_out_p;
        out_n = v_out_n;
    endtask

    always @(bits, term, sub, trim, loaded)
        if (loaded && !$isunknown({bits, term, sub, trim}))
            settle();

    // comparator: store on the falling edge of store, decide on the rising edge of strobe
    real stored = 0.0;

    function automatic real compare_input();
        real v;
        v = sense ? sum_p - sum_n : out_p - out_n;
        return swap ? -v : v;
    endfunction

    always @(negedge store)
        if (loaded)
            stored = compare_input();

    always @(posedge strobe)
        if (loaded)
            dout <= compare_input() - stored + comp_offset + decision_noise * gaussian() > 0.0;

endmodule
