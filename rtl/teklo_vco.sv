// TEKLO real-number model

`timescale 1ps/1ps

module teklo_vco #(
    parameter string PARAMS = "teklo_vco.params"   // parameter file written by the model bench
) (
    input  real  vcc,       // analog supply, V
    input  real  vtune,     // tuning voltage, V
    input  real  temp_c,    // temperature, C
    input  logic clk,       // 100 MHz reference clock
    input  logic rst_n,     // asynchronous reset, active low
    input  logic pd,        // power-down, active high; its falling edge is the enable
    output logic ready,
    output logic timeout,
    output logic osc_ok,    // the qualifier's output into the sequencer
    output real  freq_hz,   // oscillation frequency, 0 while the tank is not running
    output real  amp_v,     // differential peak amplitude at outp - outn, following the envelope
    output real  idd_a      // analog supply current, active or power-down
);

    // Search limits and table sizes
    localparam real PI          = 3.14159265358979;
    localparam real F_LOW       = 40e9;
    localparam real F_HIGH      = 80e9;
    localparam real F_SCAN      = 0.25e9;   // scan step for the lowest resonance
    localparam real F_BRACKET   = 0.5e9;    // half width of the bracket around the last resonance
    localparam real F_TOLERANCE = 10e3;
    localparam real F_DELTA     = 1e6;      // step of the susceptance slope
    localparam real A_TOLERANCE = 1e-5;     // relative, on the held swing
    localparam int  PROFILE_PASSES = 12;
    localparam real PROFILE_DAMPING = 0.8;
    localparam real PROFILE_TOLERANCE = 1e-6;
    localparam real WAKE_FRACTION = 0.9;
    localparam int  STEP_PS     = 2;        // envelope update while it grows
    localparam int  MAX_SECTIONS = 32;
    localparam int  MAX_POINTS  = 256;      // points on one table axis
    localparam int  MAX_ROWS    = 8192;
    localparam int  MAX_FIELDS  = 8;

    // Table axes
    localparam int VAR_BIAS   = 0;          // varactor gate-to-channel voltage, V
    localparam int VAR_SWING  = 1;          // varactor swing a side, V
    localparam int PAIR_FREQ  = 2;          // pair drive frequency, Hz
    localparam int PAIR_SWING = 3;          // pair swing a side, V
    localparam int LOAD_FREQ  = 4;          // follower and detector frequency, Hz
    localparam int LOAD_SWING = 5;          // follower and detector swing a side, V
    localparam int AXES       = 6;

    // Parameters from the file
    // The tables hold the block runs at the corner's vcc and temperature. Only the
    // line resistance follows temp_c (by its TC1), and vcc acts through the
    // varactor's gate-to-channel voltage vcc - vtune.
    int  line_sections;                     // ladder sections from the open end
    real line_l_h;                          // series inductance a strip and section
    real line_r_ohm;                        // series resistance a strip and section at line_r_temp_c
    real line_r_temp_c;
    real line_tc1;                          // resistance temperature coefficient, 1/K
    real line_c_f;                          // strip-to-strip capacitance a section
    real route_c_f;                         // routing to vss, a side
    real start_v;                           // start amplitude a side
    real bias_settle_s;                     // enable to settled pair current
    real trip_v;                            // qualifier trip, tank amplitude a side
    real trip_delay_s;                      // detector and comparator delay after the trip
    real idd_pd_a;                          // power-down current
    real var_c   [0:MAX_POINTS-1][0:MAX_POINTS-1];   // var rows: C a side, F
    real var_g   [0:MAX_POINTS-1][0:MAX_POINTS-1];   // var rows: G a side, S
    real pair_g  [0:MAX_POINTS-1][0:MAX_POINTS-1];   // pair rows: G a side, S
    real pair_c  [0:MAX_POINTS-1][0:MAX_POINTS-1];   // pair rows: C a side, F
    real pair_idc[0:MAX_POINTS-1][0:MAX_POINTS-1];   // pair rows: DC current of both halves, A
    real load_g  [0:MAX_POINTS-1][0:MAX_POINTS-1];   // load rows: G a side, S
    real load_c  [0:MAX_POINTS-1][0:MAX_POINTS-1];   // load rows: C a side, F
    real load_gain[0:MAX_POINTS-1][0:MAX_POINTS-1];  // load rows: follower gain a side
    real load_idc[0:MAX_POINTS-1][0:MAX_POINTS-1];   // load rows: active current less the pair's, A
    real axis    [0:AXES-1][0:MAX_POINTS-1];
    int  axis_size [0:AXES-1];
    bit  axis_warned [0:AXES-1];
    bit  loaded = 1'b0;

    // Operating state at the inputs last solved
    real solved_vcc, solved_vtune, solved_temp;
    bit  solved = 1'b0;
    bit  dead;                              // loss exceeds the pair's conductance at small swing
    real held_a;                            // held amplitude a side at the open end
    real held_f;
    real sigma;                             // envelope growth rate at small swing, 1/s
    real out_gain;                          // follower gain a side at held_f and held_a
    real wake_s;                            // enable to 0.9 of the held amplitude
    real swing [1:MAX_SECTIONS];            // section swing a side
    real next_swing [1:MAX_SECTIONS];

    // Sequencer
    logic bias_en;

    teklo_seq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .osc_ok  (osc_ok),
        .bias_en (bias_en),
        .ready   (ready),
        .timeout (timeout)
    );

    // ---------------------------------------------------------------- file reader

    // Parameter file format
    // One entry a line, fields separated by blanks, SI units. Blank lines and lines
    // whose first field starts with # are skipped. A scalar is "name value", named
    // as under "Parameters from the file" above, and each is required once. A table
    // row is "table key... value...":
    //   var  vgc_v swing_v c_f g_s         varactor a side a section, large-signal
    //   pair freq_hz swing_v g_s c_f idc_a  cross-coupled pair a side, DC current of both halves
    //   load freq_hz swing_v g_s c_f gain idc_a
    //                                       followers with the mixer model and the detector a side,
    //                                       the follower's gain a side, and the supply current of
    //                                       the bias, followers, detector and comparator
    // Rows of each table are sorted by their first key and then their second and
    // fill the whole grid.

    string field [0:MAX_FIELDS-1];
    int    fields;
    localparam int SCALARS = 12;
    string scalar_name [0:SCALARS-1] = '{"line_sections", "line_l_h", "line_r_ohm", "line_r_temp_c", "line_tc1",
                                        "line_c_f", "route_c_f", "start_v", "bias_settle_s", "trip_v",
                                        "trip_delay_s", "idd_pd_a"};
    bit    scalar_seen [0:SCALARS-1];
    real   row_key1 [0:MAX_ROWS-1];
    real   row_key2 [0:MAX_ROWS-1];
    int    var_rows, pair_rows, load_rows;
    real   var_row [0:MAX_ROWS-1][0:3];
    real   pair_row [0:MAX_ROWS-1][0:4];
    real   load_row [0:MAX_ROWS-1][0:5];

    // Space, tab, line feed or carriage return
    function automatic bit blank(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    // Split a line into blank-separated fields
    task automatic split_line(input string line);
        int i, begin_at;
        byte c;
        fields = 0;
        i = 0;
        while (i < line.len()) begin
            c = line[i];
            if (blank(c)) begin
                i++;
                continue;
            end
            // a comment runs to the end of the line
            if (fields == 0 && c == "#")
                return;
            begin_at = i;
            c = line[i];
            while (i < line.len() && !blank(c)) begin
                i++;
                c = i < line.len() ? line[i] : " ";
            end
            if (fields == MAX_FIELDS)
                $fatal(1, "teklo_vco: %s: too many fields in '%s'", PARAMS, line);
            field[fields] = line.substr(begin_at, i - 1);
            fields++;
        end
    endtask

    // Parse one field as a finite number
    function automatic real number_of(input int index, input int line_number);
        real value;
        string text, rest;
        int count;
        text = field[index];
        count = $sscanf(text, "%g%s", value, rest);
        if (count != 1 || value != value || value > 1e300 || value < -1e300)
            $fatal(1, "teklo_vco: %s:%0d: unparsed number '%s'", PARAMS, line_number, field[index]);
        return value;
    endfunction

    task automatic expect_fields(input int count, input int line_number, input string line);
        if (fields != count)
            $fatal(1, "teklo_vco: %s:%0d: unparsed line '%s' (%0d fields, %0d expected)",
                   PARAMS, line_number, line, fields, count);
    endtask

    task automatic set_scalar(input int line_number, input string line);
        int index;
        real value;
        index = -1;
        for (int i = 0; i < SCALARS; i++)
            if (field[0] == scalar_name[i])
                index = i;
        if (index < 0)
            $fatal(1, "teklo_vco: %s:%0d: unparsed line '%s' (unknown name)", PARAMS, line_number, line);
        expect_fields(2, line_number, line);
        if (scalar_seen[index])
            $fatal(1, "teklo_vco: %s:%0d: %s given twice", PARAMS, line_number, field[0]);
        scalar_seen[index] = 1'b1;
        value = number_of(1, line_number);
        case (index)
            0:  line_sections = int'(value);
            1:  line_l_h = value;
            2:  line_r_ohm = value;
            3:  line_r_temp_c = value;
            4:  line_tc1 = value;
            5:  line_c_f = value;
            6:  route_c_f = value;
            7:  start_v = value;
            8:  bias_settle_s = value;
            9:  trip_v = value;
            10: trip_delay_s = value;
            11: idd_pd_a = value;
        endcase
    endtask

    // Make a grid axis from rows sorted by key 1, then key 2
    task automatic grid_axes(input string kind, input int rows, input int outer, input int inner);
        int inner_size, outer_size;
        if (rows == 0)
            $fatal(1, "teklo_vco: %s: no %s rows", PARAMS, kind);
        inner_size = 1;
        while (inner_size < rows && row_key1[inner_size] == row_key1[0])
            inner_size++;
        if (rows % inner_size != 0)
            $fatal(1, "teklo_vco: %s: the %s rows do not fill a grid", PARAMS, kind);
        outer_size = rows / inner_size;
        if (outer_size > MAX_POINTS || inner_size > MAX_POINTS)
            $fatal(1, "teklo_vco: %s: the %s grid is larger than %0d points an axis", PARAMS, kind, MAX_POINTS);
        for (int i = 0; i < inner_size; i++) begin
            axis[inner][i] = row_key2[i];
            if (i > 0 && row_key2[i] <= row_key2[i-1])
                $fatal(1, "teklo_vco: %s: the %s rows are not sorted by their second key", PARAMS, kind);
        end
        for (int j = 0; j < outer_size; j++) begin
            axis[outer][j] = row_key1[j * inner_size];
            if (j > 0 && axis[outer][j] <= axis[outer][j-1])
                $fatal(1, "teklo_vco: %s: the %s rows are not sorted by their first key", PARAMS, kind);
            for (int i = 0; i < inner_size; i++)
                if (row_key1[j * inner_size + i] != axis[outer][j] || row_key2[j * inner_size + i] != axis[inner][i])
                    $fatal(1, "teklo_vco: %s: the %s rows do not fill a grid", PARAMS, kind);
        end
        axis_size[outer] = outer_size;
        axis_size[inner] = inner_size;
    endtask

    task automatic read_parameters;
        int fd, line_number, status;
        string line;
        fd = $fopen(PARAMS, "r");
        if (fd == 0)
            $fatal(1, "teklo_vco: cannot open the parameter file %s", PARAMS);
        line_number = 0;
        var_rows = 0;
        pair_rows = 0;
        load_rows = 0;
        forever begin
            status = $fgets(line, fd);
            if (status == 0)
                break;
            line_number++;
            split_line(line);
            if (fields == 0)
                continue;
            if (field[0] == "var") begin
                expect_fields(5, line_number, line);
                if (var_rows == MAX_ROWS)
                    $fatal(1, "teklo_vco: %s: more than %0d var rows", PARAMS, MAX_ROWS);
                for (int i = 0; i < 4; i++)
                    var_row[var_rows][i] = number_of(i + 1, line_number);
                var_rows++;
            end else if (field[0] == "pair") begin
                expect_fields(6, line_number, line);
                if (pair_rows == MAX_ROWS)
                    $fatal(1, "teklo_vco: %s: more than %0d pair rows", PARAMS, MAX_ROWS);
                for (int i = 0; i < 5; i++)
                    pair_row[pair_rows][i] = number_of(i + 1, line_number);
                pair_rows++;
            end else if (field[0] == "load") begin
                expect_fields(7, line_number, line);
                if (load_rows == MAX_ROWS)
                    $fatal(1, "teklo_vco: %s: more than %0d load rows", PARAMS, MAX_ROWS);
                for (int i = 0; i < 6; i++)
                    load_row[load_rows][i] = number_of(i + 1, line_number);
                load_rows++;
            end else
                set_scalar(line_number, line);
        end
        $fclose(fd);

        // Check the scalars
        for (int i = 0; i < SCALARS; i++)
            if (!scalar_seen[i])
                $fatal(1, "teklo_vco: %s: no parameter %s", PARAMS, scalar_name[i]);
        if (line_sections < 1 || line_sections > MAX_SECTIONS)
            $fatal(1, "teklo_vco: %s: line_sections must lie between 1 and %0d", PARAMS, MAX_SECTIONS);
        if (line_l_h <= 0.0 || start_v <= 0.0)
            $fatal(1, "teklo_vco: %s: line_l_h and start_v must be positive", PARAMS);

        // Varactor grid
        for (int r = 0; r < var_rows; r++) begin
            row_key1[r] = var_row[r][0];
            row_key2[r] = var_row[r][1];
        end
        grid_axes("var", var_rows, VAR_BIAS, VAR_SWING);
        for (int r = 0; r < var_rows; r++) begin
            var_c[r / axis_size[VAR_SWING]][r % axis_size[VAR_SWING]] = var_row[r][2];
            var_g[r / axis_size[VAR_SWING]][r % axis_size[VAR_SWING]] = var_row[r][3];
        end

        // Pair grid
        for (int r = 0; r < pair_rows; r++) begin
            row_key1[r] = pair_row[r][0];
            row_key2[r] = pair_row[r][1];
        end
        grid_axes("pair", pair_rows, PAIR_FREQ, PAIR_SWING);
        for (int r = 0; r < pair_rows; r++) begin
            pair_g[r / axis_size[PAIR_SWING]][r % axis_size[PAIR_SWING]] = pair_row[r][2];
            pair_c[r / axis_size[PAIR_SWING]][r % axis_size[PAIR_SWING]] = pair_row[r][3];
            pair_idc[r / axis_size[PAIR_SWING]][r % axis_size[PAIR_SWING]] = pair_row[r][4];
        end

        // Load grid
        for (int r = 0; r < load_rows; r++) begin
            row_key1[r] = load_row[r][0];
            row_key2[r] = load_row[r][1];
        end
        grid_axes("load", load_rows, LOAD_FREQ, LOAD_SWING);
        for (int r = 0; r < load_rows; r++) begin
            load_g[r / axis_size[LOAD_SWING]][r % axis_size[LOAD_SWING]] = load_row[r][2];
            load_c[r / axis_size[LOAD_SWING]][r % axis_size[LOAD_SWING]] = load_row[r][3];
            load_gain[r / axis_size[LOAD_SWING]][r % axis_size[LOAD_SWING]] = load_row[r][4];
            load_idc[r / axis_size[LOAD_SWING]][r % axis_size[LOAD_SWING]] = load_row[r][5];
        end
        $display("teklo_vco: read %s: %0d sections, %0d by %0d varactor points, %0d by %0d pair points, %0d by %0d load points",
                 PARAMS, line_sections, axis_size[VAR_BIAS], axis_size[VAR_SWING],
                 axis_size[PAIR_FREQ], axis_size[PAIR_SWING], axis_size[LOAD_FREQ], axis_size[LOAD_SWING]);
    endtask

    // ---------------------------------------------------------------- tables

    // Find the interval of an axis that holds x, and the fraction across it
    // Outside an axis its edge value holds, except that the pair's frequency is
    // extrapolated, because its runs lie inside the band. Below the first swing
    // of a table its small-signal row holds without a warning.
    task automatic segment(input int which, input real x, output int index, output real fraction);
        int size, lo, hi, mid;
        size = axis_size[which];
        if (size == 1) begin
            index = 0;
            fraction = 0.0;
            return;
        end
        lo = 0;
        hi = size - 2;
        while (lo < hi) begin
            mid = (lo + hi + 1) / 2;
            if (x >= axis[which][mid])
                lo = mid;
            else
                hi = mid - 1;
        end
        index = lo;
        fraction = (x - axis[which][index]) / (axis[which][index + 1] - axis[which][index]);
        if (which != PAIR_FREQ && (fraction < 0.0 || fraction > 1.0)) begin
            if (!axis_warned[which] && !((which == VAR_SWING || which == PAIR_SWING || which == LOAD_SWING) && fraction < 0.0)) begin
                axis_warned[which] = 1'b1;
                $display("teklo_vco: warning: %g lies outside table axis %0d (%g to %g), its edge value is used",
                         x, which, axis[which][0], axis[which][size - 1]);
            end
            fraction = fraction < 0.0 ? 0.0 : 1.0;
        end
    endtask

    // Varactor column at the present gate-to-channel voltage vcc - vtune
    real bias_c [0:MAX_POINTS-1];
    real bias_g [0:MAX_POINTS-1];

    task automatic varactor_column(input real bias);
        int i, i2;
        real u;
        segment(VAR_BIAS, bias, i, u);
        i2 = axis_size[VAR_BIAS] > 1 ? i + 1 : i;
        for (int j = 0; j < axis_size[VAR_SWING]; j++) begin
            bias_c[j] = (1.0 - u) * var_c[i][j] + u * var_c[i2][j];
            bias_g[j] = (1.0 - u) * var_g[i][j] + u * var_g[i2][j];
        end
    endtask

    task automatic varactor(input real a, output real c, output real g);
        int j, j2;
        real v;
        segment(VAR_SWING, a, j, v);
        j2 = axis_size[VAR_SWING] > 1 ? j + 1 : j;
        c = (1.0 - v) * bias_c[j] + v * bias_c[j2];
        g = (1.0 - v) * bias_g[j] + v * bias_g[j2];
    endtask

    task automatic pair(input real f, input real a, output real g, output real c, output real idc);
        int i, j, i2, j2;
        real u, v;
        segment(PAIR_FREQ, f, i, u);
        segment(PAIR_SWING, a, j, v);
        i2 = axis_size[PAIR_FREQ] > 1 ? i + 1 : i;
        j2 = axis_size[PAIR_SWING] > 1 ? j + 1 : j;
        g   = (1.0 - u) * ((1.0 - v) * pair_g[i][j]   + v * pair_g[i][j2])
            + u * ((1.0 - v) * pair_g[i2][j]   + v * pair_g[i2][j2]);
        c   = (1.0 - u) * ((1.0 - v) * pair_c[i][j]   + v * pair_c[i][j2])
            + u * ((1.0 - v) * pair_c[i2][j]   + v * pair_c[i2][j2]);
        idc = (1.0 - u) * ((1.0 - v) * pair_idc[i][j] + v * pair_idc[i][j2])
            + u * ((1.0 - v) * pair_idc[i2][j] + v * pair_idc[i2][j2]);
    endtask

    task automatic load(input real f, input real a, output real g, output real c, output real gain, output real idc);
        int i, j, i2, j2;
        real u, v;
        segment(LOAD_FREQ, f, i, u);
        segment(LOAD_SWING, a, j, v);
        i2 = axis_size[LOAD_FREQ] > 1 ? i + 1 : i;
        j2 = axis_size[LOAD_SWING] > 1 ? j + 1 : j;
        g    = (1.0 - u) * ((1.0 - v) * load_g[i][j]    + v * load_g[i][j2])
             + u * ((1.0 - v) * load_g[i2][j]    + v * load_g[i2][j2]);
        c    = (1.0 - u) * ((1.0 - v) * load_c[i][j]    + v * load_c[i][j2])
             + u * ((1.0 - v) * load_c[i2][j]    + v * load_c[i2][j2]);
        gain = (1.0 - u) * ((1.0 - v) * load_gain[i][j] + v * load_gain[i][j2])
             + u * ((1.0 - v) * load_gain[i2][j] + v * load_gain[i2][j2]);
        idc  = (1.0 - u) * ((1.0 - v) * load_idc[i][j]  + v * load_idc[i][j2])
             + u * ((1.0 - v) * load_idc[i2][j]  + v * load_idc[i2][j2]);
    endtask

    // ---------------------------------------------------------------- tank

    // Open-end admittance a side at f, with swing[] on the sections and a at the open end
    // The ladder is followed back from the differential short at the far end,
    // Y_in,k = Y_k + 1/(Z + 1/Y_in,k+1), with Y_k = G_var + jw(2 C_strip + C_var).
    // The section voltages follow from the same chain, V_k+1 = V_k / (1 + Z Y_in,k+1),
    // and their swings are left in next_swing[].
    real in_re [1:MAX_SECTIONS];
    real in_im [1:MAX_SECTIONS];

    task automatic open_end(input real f, input real a, output real yr, output real yi);
        real w, zr, zi, cv, gv, nr, ni, sr, si, d, pg, pc, pidc, lg, lc, gain, lidc, vr, vi, tr, ti;
        w = 2.0 * PI * f;
        zr = line_r_ohm * (1.0 + line_tc1 * (temp_c - line_r_temp_c));
        zi = w * line_l_h;

        // Fold the ladder from the short
        nr = 0.0;
        ni = 0.0;
        for (int k = line_sections; k >= 1; k--) begin
            sr = zr + nr;
            si = zi + ni;
            d = sr * sr + si * si;
            varactor(swing[k], cv, gv);
            in_re[k] = gv + sr / d;
            in_im[k] = w * (2.0 * line_c_f + cv) - si / d;
            d = in_re[k] * in_re[k] + in_im[k] * in_im[k];
            nr = in_re[k] / d;
            ni = -in_im[k] / d;
        end

        // Add the open end's own load
        pair(f, a, pg, pc, pidc);
        load(f, a, lg, lc, gain, lidc);
        yr = in_re[1] + pg + lg;
        yi = in_im[1] + w * (pc + lc + route_c_f);

        // Section voltages from the open end
        vr = 1.0;
        vi = 0.0;
        next_swing[1] = a;
        for (int k = 1; k < line_sections; k++) begin
            sr = 1.0 + zr * in_re[k+1] - zi * in_im[k+1];
            si = zr * in_im[k+1] + zi * in_re[k+1];
            d = sr * sr + si * si;
            tr = (vr * sr + vi * si) / d;
            ti = (vi * sr - vr * si) / d;
            vr = tr;
            vi = ti;
            next_swing[k+1] = a * $sqrt(vr * vr + vi * vi);
        end
    endtask

    // Lowest resonance with rising susceptance, by bisection
    // A bracket around the last resonance is tried first, and the whole band
    // is scanned when it holds no rising zero or a zero may lie below it.
    task automatic resonance(input real a, input real guess, output real f, output bit found);
        real lo, hi, mid, yr, ylo, yhi, ymid;
        found = 1'b0;
        lo = guess - F_BRACKET;
        hi = guess + F_BRACKET;
        if (guess > 0.0 && lo - F_SCAN >= F_LOW && hi <= F_HIGH) begin
            open_end(lo, a, yr, ylo);
            open_end(hi, a, yr, yhi);
            found = ylo < 0.0 && yhi >= 0.0;
            if (found) begin
                open_end(lo - F_SCAN, a, yr, ymid);
                found = ymid < 0.0;
            end
        end
        if (!found) begin
            lo = F_LOW;
            open_end(lo, a, yr, ylo);
            while (!found && lo < F_HIGH) begin
                hi = lo + F_SCAN;
                open_end(hi, a, yr, yhi);
                if (ylo < 0.0 && yhi >= 0.0)
                    found = 1'b1;
                else begin
                    lo = hi;
                    ylo = yhi;
                end
            end
        end
        if (!found) begin
            f = 0.0;
            return;
        end
        while (hi - lo > F_TOLERANCE) begin
            mid = 0.5 * (lo + hi);
            open_end(mid, a, yr, ymid);
            if (ymid < 0.0)
                lo = mid;
            else
                hi = mid;
        end
        f = 0.5 * (lo + hi);
    endtask

    // Resonance and open-end admittance at open-end swing a
    // The section swings start from the last profile scaled to a, and the
    // profile and the frequency are iterated in turn, the profile damped.
    real profile_a = 0.0;

    task automatic tank_at(input real a, inout real f, output real yr, output real yi, output bit found);
        real change, f_last;
        for (int k = 1; k <= line_sections; k++)
            swing[k] = profile_a > 0.0 ? swing[k] * a / profile_a : a;
        profile_a = a;
        for (int pass = 0; pass < PROFILE_PASSES; pass++) begin
            f_last = f;
            resonance(a, f, f, found);
            if (!found)
                return;
            for (int step = 0; step < PROFILE_PASSES; step++) begin
                open_end(f, a, yr, yi);
                change = 0.0;
                for (int k = 1; k <= line_sections; k++) begin
                    if ($abs(next_swing[k] - swing[k]) > change)
                        change = $abs(next_swing[k] - swing[k]);
                    swing[k] = swing[k] + PROFILE_DAMPING * (next_swing[k] - swing[k]);
                end
                if (change < PROFILE_TOLERANCE * a)
                    break;
            end
            if ($abs(f - f_last) < F_TOLERANCE && change < PROFILE_TOLERANCE * a)
                break;
        end
        open_end(f, a, yr, yi);
    endtask

    // Held amplitude, frequency and start-up at the present inputs
    task automatic find_state;
        real f, f_small, yr, yi, yr_plus, yi_plus, yr_minus, yi_minus, c_eq, lo, hi, mid, g_lo, g_hi;
        real g, c, gain, idc, a_top;
        bit found;
        solved_vcc = vcc;
        solved_vtune = vtune;
        solved_temp = temp_c;
        solved = 1'b1;
        varactor_column(vcc - vtune);
        profile_a = 0.0;

        // Start-up at small swing
        // C_eq is half the slope of the susceptance in omega, so sigma = -G/(2 C_eq).
        f_small = 0.0;
        tank_at(start_v, f_small, yr, yi, found);
        if (!found)
            $fatal(1, "teklo_vco: no resonance between %g and %g Hz at vcc %g V, vtune %g V", F_LOW, F_HIGH, vcc, vtune);
        open_end(f_small + F_DELTA, start_v, yr_plus, yi_plus);
        open_end(f_small - F_DELTA, start_v, yr_minus, yi_minus);
        c_eq = (yi_plus - yi_minus) / (2.0 * PI * 2.0 * F_DELTA) / 2.0;
        sigma = -yr / (2.0 * c_eq);
        dead = yr >= 0.0;
        if (dead) begin
            held_a = 0.0;
            held_f = 0.0;
            out_gain = 0.0;
            wake_s = 0.0;
            $display("teklo_vco: at vcc %g V, vtune %g V, %g C the tank does not start (G %g S a side at %g Hz)",
                     vcc, vtune, temp_c, yr, f_small);
            return;
        end

        // Held swing where the open end's conductance is zero, by bisection in A
        a_top = axis[PAIR_SWING][axis_size[PAIR_SWING] - 1];
        f = f_small;
        tank_at(a_top, f, g_hi, yi, found);
        if (!found || g_hi < 0.0)
            $fatal(1, "teklo_vco: the held swing lies beyond the pair table's %g V at vcc %g V, vtune %g V",
                   a_top, vcc, vtune);
        lo = start_v;
        hi = a_top;
        g_lo = yr;
        f = f_small;
        while (hi - lo > A_TOLERANCE * hi) begin
            mid = 0.5 * (lo + hi);
            tank_at(mid, f, yr, yi, found);
            if (!found)
                $fatal(1, "teklo_vco: no resonance at swing %g V", mid);
            if (yr < 0.0) begin
                lo = mid;
                g_lo = yr;
            end else begin
                hi = mid;
                g_hi = yr;
            end
        end
        held_a = lo + (hi - lo) * g_lo / (g_lo - g_hi);
        tank_at(held_a, f, yr, yi, found);
        held_f = f;
        load(held_f, held_a, g, c, gain, idc);
        out_gain = gain;
        wake_s = bias_settle_s + $ln(((held_a / start_v) ** 2 - 1.0) / (1.0 / WAKE_FRACTION ** 2 - 1.0)) / (2.0 * sigma);
        $display("teklo_vco: at vcc %g V, vtune %g V, %g C: f %g Hz (%g Hz at small swing), swing %g V a side, output %g V, sigma %g /s, C_eq %g F, wake-up %g s",
                 vcc, vtune, temp_c, held_f, f_small, held_a, 2.0 * held_a * out_gain, sigma, c_eq, wake_s);
    endtask

    // ---------------------------------------------------------------- time

    // Envelope a side, t after the bias has settled (van der Pol)
    function automatic real envelope(input real t);
        return held_a / $sqrt(1.0 + ((held_a / start_v) ** 2 - 1.0) * $exp(-2.0 * sigma * t));
    endfunction

    // Time after the bias has settled at which the envelope passes a
    function automatic real time_to(input real a);
        if (a <= start_v)
            return 0.0;
        return $ln(((held_a / start_v) ** 2 - 1.0) / ((held_a / a) ** 2 - 1.0)) / (2.0 * sigma);
    endfunction

    task automatic show(input real a);
        real g, c, pair_idc, load_idc, gain, f;
        f = a > 0.0 ? held_f : axis[PAIR_FREQ][0];
        pair(f, a, g, c, pair_idc);
        load(f, a, g, c, gain, load_idc);
        freq_hz = a > 0.0 ? held_f : 0.0;
        amp_v = 2.0 * a * gain;
        idd_a = pair_idc + load_idc;
    endtask

    // Run the tank from the enable until bias_en falls
    task automatic run_tank(input real t_enable);
        real t, t_ok, a, wait_s;
        forever begin
            if (vcc != solved_vcc || vtune != solved_vtune || temp_c != solved_temp)
                find_state();
            t = ($realtime - t_enable) * 1e-12 - bias_settle_s;
            if (dead || t < 0.0) begin
                show(0.0);
                osc_ok = 1'b0;
                if (dead)
                    @(vcc or vtune or temp_c);
                else
                    #((-t * 1e12 > 1.0) ? -t * 1e12 : 1.0);
                continue;
            end

            // Follow the envelope, and raise osc_ok once it passes the trip
            a = envelope(t);
            show(a);
            t_ok = held_a > trip_v ? time_to(trip_v) + trip_delay_s : -1.0;
            osc_ok = t_ok >= 0.0 && t >= t_ok;
            if (a < held_a * (1.0 - 1e-6) || (t_ok >= 0.0 && t < t_ok)) begin
                wait_s = STEP_PS * 1e-12;
                if (t_ok > t && t_ok - t < wait_s)
                    wait_s = t_ok - t;
                #(wait_s * 1e12 > 1.0 ? wait_s * 1e12 : 1.0);
            end else begin
                show(held_a);
                @(vcc or vtune or temp_c);
            end
        end
    endtask

    initial begin
        osc_ok = 1'b0;
        freq_hz = 0.0;
        amp_v = 0.0;
        idd_a = 0.0;
        read_parameters();
        loaded = 1'b1;
    end

    // Power-down, then the tank from each enable; osc_ok falls at once with bias_en
    initial begin
        real t_enable;
        wait (loaded);
        forever begin
            osc_ok = 1'b0;
            freq_hz = 0.0;
            amp_v = 0.0;
            idd_a = idd_pd_a;
            wait (bias_en === 1'b1);
            t_enable = $realtime;
            if (!solved || vcc != solved_vcc || vtune != solved_vtune || temp_c != solved_temp)
                find_state();
            fork : awake
                run_tank(t_enable);
                wait (bias_en !== 1'b1);
            join_any
            disable awake;
        end
    end

endmodule
