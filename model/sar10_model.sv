// Real-number model of the converter's analog core around the unchanged SAR logic.

module sar10_model #(
    parameter string PARAMETERS = "model.params",
    parameter int    SEED       = 1,
    parameter bit    NOISE      = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] code,
    output logic       valid,
    output logic       sample
);

    // $realtime comes back in whole time units in Verilator, so the unit is the precision.
    timeunit 1ps;
    timeprecision 1ps;

    localparam real Boltzmann = 1.380649e-23;
    localparam real Pi = 3.14159265358979323846;
    localparam real Picosecond = 1e-12;
    localparam real InputCommonMode = 0.5;  // x = vin - 0.5 V in the sampling-error fit
    localparam real FitHalfRange = 0.5;     // the fit covers vin 0 to 1 V
    localparam real DecisionReference = 1e-3;  // decision_t0 is taken at 1 mV
    localparam int  Names = 225;
    localparam int  KickPoints = 5;         // decisions 2, 3, 4, 7 and 10 of the bit-pattern tables
    localparam int  P = 0;
    localparam int  N = 1;

    // LOGIC
    logic       cmp = 1'b0;      // SR latch output
    logic       clkc_en;
    logic [8:0] dp;
    logic [8:0] dn;

    sar10_logic logic_core (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .sample  (sample),
        .clkc_en (clkc_en),
        .dp      (dp),
        .dn      (dn),
        .code    (code),
        .valid   (valid)
    );

    // PARAMETERS
    real vref;
    real temperature;
    real ctop [2];
    real step [2][9];
    real sample_c [2][4];        // V, V/V, V/V^2, V/V^3
    real sample_s [2][3];        // s, s/V, s/V^2
    real cm [1:10];
    real offset [1:10];
    real noise_rms [1:10];
    real decision_t0;
    real decision_tau;
    real leak_vtop [5];
    real leak_vin [3];
    real leak [2][5][3];         // V/s
    real kick_v [5];
    real kick [5][5];
    real kick_bit [2][9][KickPoints];  // V, differential change, bit alone at vss on array P or N
    real lift_bit [2][9][KickPoints];  // V, common-mode change, the same bit
    real lift [KickPoints];      // V, rise of both plates over the integration window, every bit at vref

    string     names [Names];
    real       values [Names];
    int        counts [Names];
    string     parameter_file;
    int        seed;
    bit        noise_on;
    int        noise_flag;
    bit        loaded = 1'b0;

    // STATE
    real       held [2];         // top plate with every d low, set at the sampling instant
    real       leaked [2];       // drift through the off switch since then
    real       history_t [3];    // input at the last three clock edges, newest first
    real       history_v [2][3];
    int        history_count = 0;
    real       last_edge_t;
    real       rise_t = 0.0;
    real       period = 0.0;
    logic      clk_seen = 1'b0;
    logic      sample_seen = 1'b0;
    longint unsigned random_state;

    // BIT-PATTERN TABLES
    function automatic int kick_decision(int point);
        case (point)
            0: return 2;
            1: return 3;
            2: return 4;
            3: return 7;
            default: return 10;
        endcase
    endfunction

    // FILE READING
    function automatic bit is_name(string text);
        if (text.len() == 0)
            return 0;
        for (int i = 0; i < text.len(); i++)
            if (!((text[i] >= "a" && text[i] <= "z") || (text[i] >= "0" && text[i] <= "9") || text[i] == "_"))
                return 0;
        return 1;
    endfunction

    // Values are written with %.9e, so anything else (nan, inf, a cut exponent) is refused.
    function automatic bit is_number(string text);
        int i;
        int exponent_digits;
        i = 0;
        if (text.len() > 0 && text[0] == "-")
            i = 1;
        if (text.len() - i < 15 || text.len() - i > 16)
            return 0;
        if (!(text[i] >= "0" && text[i] <= "9") || text[i + 1] != ".")
            return 0;
        for (int k = i + 2; k < i + 11; k++)
            if (!(text[k] >= "0" && text[k] <= "9"))
                return 0;
        if (text[i + 11] != "e" || !(text[i + 12] == "+" || text[i + 12] == "-"))
            return 0;
        exponent_digits = text.len() - i - 13;
        for (int k = i + 13; k < text.len(); k++)
            if (!(text[k] >= "0" && text[k] <= "9"))
                return 0;
        return exponent_digits == 2 || exponent_digits == 3;
    endfunction

    function automatic int name_index(string name);
        for (int i = 0; i < Names; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic real value_of(string name);
        return values[name_index(name)];
    endfunction

    function automatic string side_name(int side);
        return side == P ? "p" : "n";
    endfunction

    // kick_bit_I_at_K and lift_bit_I_at_K for the p array, kick_n_bit_I_at_K and lift_n_bit_I_at_K for the n array
    function automatic string bit_table_name(int kind, int side, int index, int point);
        string table_name;
        table_name = kind == 0 ? "kick" : "lift";
        if (side == N)
            table_name = {table_name, "_n"};
        return $sformatf("%s_bit_%0d_at_%0d", table_name, index, kick_decision(point));
    endfunction

    task automatic list_names();
        int count;
        count = 0;
        names[count++] = "vref";
        names[count++] = "temperature";
        names[count++] = "ctop_p";
        names[count++] = "ctop_n";
        for (int side = 0; side < 2; side++)
            for (int i = 0; i < 9; i++)
                names[count++] = $sformatf("step_%s_%0d", side_name(side), i);
        for (int side = 0; side < 2; side++) begin
            for (int i = 0; i < 4; i++)
                names[count++] = $sformatf("sample_%s_c%0d", side_name(side), i);
            for (int i = 0; i < 3; i++)
                names[count++] = $sformatf("sample_%s_s%0d", side_name(side), i);
        end
        for (int k = 1; k <= 10; k++) begin
            names[count++] = $sformatf("cm_%0d", k);
            names[count++] = $sformatf("offset_%0d", k);
            names[count++] = $sformatf("noise_%0d", k);
        end
        names[count++] = "decision_t0";
        names[count++] = "decision_tau";
        for (int i = 0; i < 5; i++)
            names[count++] = $sformatf("leak_vtop_%0d", i);
        for (int j = 0; j < 3; j++)
            names[count++] = $sformatf("leak_vin_%0d", j);
        for (int side = 0; side < 2; side++)
            for (int i = 0; i < 5; i++)
                for (int j = 0; j < 3; j++)
                    names[count++] = $sformatf("leak_%s_%0d_%0d", side_name(side), i, j);
        for (int i = 0; i < 5; i++)
            names[count++] = $sformatf("kick_v_%0d", i);
        for (int i = 0; i < 5; i++)
            for (int j = 0; j < 5; j++)
                names[count++] = $sformatf("kick_%0d_%0d", i, j);
        for (int side = 0; side < 2; side++)
            for (int kind = 0; kind < 2; kind++)
                for (int point = 0; point < KickPoints; point++)
                    for (int index = 8; index >= 10 - kick_decision(point); index--)
                        names[count++] = bit_table_name(kind, side, index, point);
        for (int point = 0; point < KickPoints; point++)
            names[count++] = $sformatf("lift_at_%0d", kick_decision(point));
        if (count != Names)
            $fatal(1, "sar10_model: %0d parameter names listed, %0d expected", count, Names);
    endtask

    task automatic read_parameters(string path);
        int    file;
        int    line_number;
        int    space;
        int    index;
        string line;
        string name;
        string text;
        real   number;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sar10_model: cannot open parameter file %s", path);
        for (int i = 0; i < Names; i++)
            counts[i] = 0;

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            space = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == " ") begin
                    if (space >= 0)
                        $fatal(1, "sar10_model: %s:%0d: more than one space", path, line_number);
                    space = i;
                end
            if (space <= 0 || space == line.len() - 1)
                $fatal(1, "sar10_model: %s:%0d: not a 'name value' line", path, line_number);
            name = line.substr(0, space - 1);
            text = line.substr(space + 1, line.len() - 1);
            if (!is_name(name))
                $fatal(1, "sar10_model: %s:%0d: bad name '%s'", path, line_number, name);
            index = name_index(name);
            if (index < 0)
                $fatal(1, "sar10_model: %s:%0d: unknown name %s", path, line_number, name);
            if (!is_number(text))
                $fatal(1, "sar10_model: %s:%0d: %s = '%s' is not a %%.9e number", path, line_number, name, text);
            if ($sscanf(text, "%g", number) != 1)
                $fatal(1, "sar10_model: %s:%0d: %s = '%s' does not convert", path, line_number, name, text);
            counts[index]++;
            if (counts[index] > 1)
                $fatal(1, "sar10_model: %s:%0d: %s given twice", path, line_number, name);
            values[index] = number;
        end
        $fclose(file);

        for (int i = 0; i < Names; i++)
            if (counts[i] == 0)
                $fatal(1, "sar10_model: %s: %s missing", path, names[i]);
    endtask

    task automatic unpack_parameters();
        vref = value_of("vref");
        temperature = value_of("temperature");
        decision_t0 = value_of("decision_t0");
        decision_tau = value_of("decision_tau");
        for (int side = 0; side < 2; side++) begin
            ctop[side] = value_of({"ctop_", side_name(side)});
            for (int i = 0; i < 9; i++)
                step[side][i] = value_of($sformatf("step_%s_%0d", side_name(side), i));
            for (int i = 0; i < 4; i++)
                sample_c[side][i] = value_of($sformatf("sample_%s_c%0d", side_name(side), i));
            for (int i = 0; i < 3; i++)
                sample_s[side][i] = value_of($sformatf("sample_%s_s%0d", side_name(side), i));
            for (int i = 0; i < 5; i++)
                for (int j = 0; j < 3; j++)
                    leak[side][i][j] = value_of($sformatf("leak_%s_%0d_%0d", side_name(side), i, j));
        end
        for (int k = 1; k <= 10; k++) begin
            cm[k] = value_of($sformatf("cm_%0d", k));
            offset[k] = value_of($sformatf("offset_%0d", k));
            noise_rms[k] = value_of($sformatf("noise_%0d", k));
        end
        for (int i = 0; i < 5; i++) begin
            leak_vtop[i] = value_of($sformatf("leak_vtop_%0d", i));
            kick_v[i] = value_of($sformatf("kick_v_%0d", i));
            for (int j = 0; j < 5; j++)
                kick[i][j] = value_of($sformatf("kick_%0d_%0d", i, j));
        end
        for (int j = 0; j < 3; j++)
            leak_vin[j] = value_of($sformatf("leak_vin_%0d", j));
        // A bit not yet switched at a decision has no entry there and is never looked up.
        for (int point = 0; point < KickPoints; point++) begin
            for (int side = 0; side < 2; side++)
                for (int index = 0; index < 9; index++) begin
                    kick_bit[side][index][point] = index >= 10 - kick_decision(point)
                        ? value_of(bit_table_name(0, side, index, point)) : 0.0;
                    lift_bit[side][index][point] = index >= 10 - kick_decision(point)
                        ? value_of(bit_table_name(1, side, index, point)) : 0.0;
                end
            lift[point] = value_of($sformatf("lift_at_%0d", kick_decision(point)));
        end
    endtask

    // Interpolation needs ordered grids, and the noise and kT/C terms need a positive root.
    task automatic check_parameters(string path);
        if (vref <= 0.0 || temperature <= 0.0 || ctop[P] <= 0.0 || ctop[N] <= 0.0)
            $fatal(1, "sar10_model: %s: vref, temperature and ctop must be positive", path);
        if (decision_t0 <= 0.0 || decision_tau <= 0.0)
            $fatal(1, "sar10_model: %s: decision_t0 and decision_tau must be positive", path);
        for (int k = 1; k <= 10; k++)
            if (noise_rms[k] < 0.0)
                $fatal(1, "sar10_model: %s: noise_%0d is negative", path, k);
        for (int k = 1; k < 10; k++)
            if (cm[k + 1] >= cm[k])
                $fatal(1, "sar10_model: %s: cm_%0d does not fall below cm_%0d", path, k + 1, k);
        for (int i = 0; i < 4; i++)
            if (leak_vtop[i + 1] <= leak_vtop[i] || kick_v[i + 1] <= kick_v[i])
                $fatal(1, "sar10_model: %s: leak_vtop or kick_v does not rise at point %0d", path, i + 1);
        for (int j = 0; j < 2; j++)
            if (leak_vin[j + 1] <= leak_vin[j])
                $fatal(1, "sar10_model: %s: leak_vin does not rise at point %0d", path, j + 1);
        // The bits combine in the reciprocal of each plate's rise, which must stay above zero.
        for (int point = 0; point < KickPoints; point++)
            for (int side = 0; side < 2; side++)
                for (int index = 0; index < 9; index++)
                    for (int plate = 0; plate < 2; plate++)
                        if (plate_change(side, index, point, plate) != 0.0)
                            for (int other = 0; other < KickPoints; other++)
                                if (lift[other] <= 0.0
                                    || lift[other] + plate_change(side, index, point, plate) <= 0.0)
                                    $fatal(1, "sar10_model: %s: lift_at_%0d with bit %0d of array %s at vss %s",
                                           path, kick_decision(other), index, side_name(side), "is not above zero");
    endtask

    initial begin
        parameter_file = PARAMETERS;
        seed = SEED;
        noise_on = NOISE;
        void'($value$plusargs("parameters=%s", parameter_file));
        void'($value$plusargs("seed=%d", seed));
        if ($value$plusargs("noise=%d", noise_flag))
            noise_on = noise_flag != 0;
        list_names();
        read_parameters(parameter_file);
        unpack_parameters();
        check_parameters(parameter_file);
        random_state = 64'h5DEECE66D ^ longint'(seed);
        loaded = 1'b1;
    end

    // SEEDED GAUSSIAN
    // splitmix64 and Box-Muller, so that both simulators draw the same sequence for a seed.
    function automatic longint unsigned next_random();
        longint unsigned z;
        random_state += 64'h9E3779B97F4A7C15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic real uniform_open();
        real r;
        r = next_random() >> 11;
        return (r + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform_open()));
        return radius * $cos(2.0 * Pi * uniform_open());
    endfunction

    // INTERPOLATION
    // Grids: 0 leak_vtop, 1 leak_vin, 2 kick_v
    function automatic real grid_point(int grid, int i);
        case (grid)
            0: return leak_vtop[i];
            1: return leak_vin[i];
            default: return kick_v[i];
        endcase
    endfunction

    function automatic int grid_size(int grid);
        return grid == 1 ? 3 : 5;
    endfunction

    function automatic int segment(int grid, real x);
        int i;
        for (i = 0; i < grid_size(grid) - 2 && x > grid_point(grid, i + 1); i++)
            ;
        return i;
    endfunction

    // Clamped to the grid ends
    function automatic real weight(int grid, int i, real x);
        real w;
        w = (x - grid_point(grid, i)) / (grid_point(grid, i + 1) - grid_point(grid, i));
        return w < 0.0 ? 0.0 : (w > 1.0 ? 1.0 : w);
    endfunction

    function automatic real leak_rate(int side, real top, real source);
        int  i;
        int  j;
        real u;
        real w;
        i = segment(0, top);
        j = segment(1, source);
        u = weight(0, i, top);
        w = weight(1, j, source);
        return (1.0 - u) * ((1.0 - w) * leak[side][i][j] + w * leak[side][i][j + 1])
               + u * ((1.0 - w) * leak[side][i + 1][j] + w * leak[side][i + 1][j + 1]);
    endfunction

    function automatic real kick_at(real vp, real vn);
        int  i;
        int  j;
        real u;
        real w;
        i = segment(2, vp);
        j = segment(2, vn);
        u = weight(2, i, vp);
        w = weight(2, j, vn);
        return (1.0 - u) * ((1.0 - w) * kick[i][j] + w * kick[i][j + 1])
               + u * ((1.0 - w) * kick[i + 1][j] + w * kick[i + 1][j + 1]);
    endfunction

    // cm_k falls with k, so decisions k and k + 1 bracket a common mode between them.
    function automatic int cm_segment(real common);
        int k;
        for (k = 1; k < 9 && common < cm[k + 1]; k++)
            ;
        return k;
    endfunction

    function automatic real cm_weight(int k, real common);
        real w;
        w = (cm[k] - common) / (cm[k] - cm[k + 1]);
        return w < 0.0 ? 0.0 : (w > 1.0 ? 1.0 : w);
    endfunction

    function automatic real offset_at(real common);
        int k;
        k = cm_segment(common);
        return (1.0 - cm_weight(k, common)) * offset[k] + cm_weight(k, common) * offset[k + 1];
    endfunction

    function automatic real noise_at(real common);
        int k;
        k = cm_segment(common);
        return (1.0 - cm_weight(k, common)) * noise_rms[k] + cm_weight(k, common) * noise_rms[k + 1];
    endfunction

    // Bit i is first switched before decision 10 - i.
    function automatic int first_point(int index);
        int point;
        for (point = 0; point < KickPoints - 1 && kick_decision(point) < 10 - index; point++)
            ;
        return point;
    endfunction

    // Kind 0 is kick_bit, 1 lift_bit and 2 the lift with every bit at vref.
    function automatic real table_value(int kind, int side, int index, int point);
        case (kind)
            0: return kick_bit[side][index][point];
            1: return lift_bit[side][index][point];
            default: return lift[point];
        endcase
    endfunction

    // Linear in common mode from point first on, held beyond the ends, as offset_at
    function automatic real along_cm(int kind, int side, int index, int first, real common);
        real upper;
        real lower;
        real w;
        if (common >= cm[kick_decision(first)])
            return table_value(kind, side, index, first);
        for (int point = first; point < KickPoints - 1; point++) begin
            upper = cm[kick_decision(point)];
            lower = cm[kick_decision(point + 1)];
            if (common >= lower) begin
                w = (upper - common) / (upper - lower);
                return (1.0 - w) * table_value(kind, side, index, point)
                       + w * table_value(kind, side, index, point + 1);
            end
        end
        return table_value(kind, side, index, KickPoints - 1);
    endfunction

    // Change of a plate's rise when one bit of array side sits at vss
    function automatic real plate_change(int side, int index, int point, int plate);
        return lift_bit[side][index][point] + (plate == P ? 0.5 : -0.5) * kick_bit[side][index][point];
    endfunction

    // Every switched bit adds its own term to the reciprocal of the plate's rise, as admittances add. Each array's
    // bits are taken from that array's own tables.
    function automatic real plate_rise(int side, real common);
        real base;
        real admittance;
        real change;
        int  first;
        int  array;
        base = along_cm(2, P, 0, 0, common);
        admittance = 0.0;
        for (int index = 0; index < 9; index++) begin
            if (dp[index] || dn[index]) begin
                first = first_point(index);
                array = dp[index] ? P : N;
                change = along_cm(1, array, index, first, common)
                         + (side == P ? 0.5 : -0.5) * along_cm(0, array, index, first, common);
                if (change != 0.0)
                    admittance += 1.0 / (base + change) - 1.0 / base;
            end
        end
        if (admittance == 0.0)
            return base;
        if (1.0 / base + admittance <= 0.0)
            $fatal(1, "sar10_model: the bit pattern leaves no positive admittance on plate %s", side_name(side));
        return 1.0 / (1.0 / base + admittance);
    endfunction

    // ANALOG CORE
    function automatic real source(int side);
        return side == P ? vinp : vinn;
    endfunction

    function automatic real switched(int side);
        real fall;
        fall = 0.0;
        for (int i = 0; i < 9; i++)
            if (side == P ? dp[i] : dn[i])
                fall += step[side][i];
        return fall;
    endfunction

    function automatic real top_plate(int side);
        return held[side] - switched(side) + leaked[side];
    endfunction

    // Slope of the quadratic through the last three input points, at the newest
    function automatic real input_slope(int side);
        real t0;
        real t1;
        real t2;
        if (history_count < 3)
            return 0.0;
        t0 = history_t[0];
        t1 = history_t[1];
        t2 = history_t[2];
        return history_v[side][0] * (1.0 / (t0 - t1) + 1.0 / (t0 - t2))
               + history_v[side][1] * (t0 - t2) / ((t1 - t0) * (t1 - t2))
               + history_v[side][2] * (t0 - t1) / ((t2 - t0) * (t2 - t1));
    endfunction

    function automatic real sampling_error(int side, real vin, real slope);
        real x;
        x = vin - InputCommonMode;
        x = x < -FitHalfRange ? -FitHalfRange : (x > FitHalfRange ? FitHalfRange : x);
        return sample_c[side][0] + x * (sample_c[side][1] + x * (sample_c[side][2] + x * sample_c[side][3]))
               + (sample_s[side][0] + x * (sample_s[side][1] + x * sample_s[side][2])) * slope;
    endfunction

    task automatic take_sample();
        real vin;
        for (int side = 0; side < 2; side++) begin
            vin = source(side);
            held[side] = vin + sampling_error(side, vin, input_slope(side)) + switched(side);
            if (noise_on)
                held[side] += gaussian() * $sqrt(Boltzmann * temperature / ctop[side]);
            leaked[side] = 0.0;
        end
    endtask

    task automatic integrate_leakage(real now);
        real interval;
        interval = now - last_edge_t;
        for (int side = 0; side < 2; side++)
            leaked[side] += leak_rate(side, top_plate(side), source(side)) * interval;
    endtask

    task automatic record_input(real now);
        for (int k = 2; k > 0; k--) begin
            history_t[k] = history_t[k - 1];
            history_v[P][k] = history_v[P][k - 1];
            history_v[N][k] = history_v[N][k - 1];
        end
        history_t[0] = now;
        history_v[P][0] = vinp;
        history_v[N][0] = vinn;
        if (history_count < 3)
            history_count++;
    endtask

    // The SR latch keeps the last decision when regeneration outlasts the low clock half. A bottom plate held
    // at vss answers the kick through another driver than one at vref, so each plate's rise follows its array's
    // bit pattern. The kick tables are taken at the held plates' common mode, and offset and noise at the common
    // mode that evaluation lifts the plates to, because they were measured on stiff sources.
    task automatic decide(real now);
        real vp;
        real vn;
        real common;
        real rise_p;
        real rise_n;
        real lifted;
        real input_v;
        real available;
        real needed;
        vp = top_plate(P);
        vn = top_plate(N);
        common = 0.5 * (vp + vn);
        rise_p = plate_rise(P, common);
        rise_n = plate_rise(N, common);
        lifted = common + 0.5 * (rise_p + rise_n);
        input_v = vp - vn + kick_at(vp, vn) + rise_p - rise_n - offset_at(lifted);
        if (noise_on)
            input_v += gaussian() * noise_at(lifted);
        if (input_v == 0.0 || period <= 0.0)
            return;
        available = rise_t + period - now;
        needed = decision_t0 + decision_tau * $ln(DecisionReference / (input_v < 0.0 ? -input_v : input_v));
        if (needed <= available)
            cmp = input_v > 0.0;
    endtask

    // The held plates are updated at both clock edges and when sample falls, which is the sampling instant
    // whether it comes from the sequencer or from an asynchronous reset.
    always @(posedge clk or negedge clk or negedge sample) begin
        real now;
        now = $realtime * Picosecond;
        if (loaded && clk !== clk_seen) begin
            if (sample_seen == 1'b0 && history_count > 0)
                integrate_leakage(now);
            last_edge_t = now;
            record_input(now);
            if (clk) begin
                if (rise_t > 0.0)
                    period = now - rise_t;
                rise_t = now;
            end else if (clkc_en) begin
                decide(now);
            end
            clk_seen = clk;
        end
        if (loaded && sample == 1'b0 && sample_seen == 1'b1)
            take_sample();
        sample_seen = sample;
    end

endmodule
