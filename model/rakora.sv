// ----------------------------------------------------------------------------
// rakora.sv    Real-number model of the downconverter
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module rakora (
    input  real        rf_i,
    input  real        rf_q,
    input  logic [3:0] code,
    output real        if_out,
    output real        idd,
    output logic       floored
);

    localparam real STEP  = 10.0;                     // ps
    localparam int  CODES = 16;
    localparam real PI    = 3.14159265358979323846;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    localparam int POINTS = 16;                       // most gate bias points
    localparam int LAWS   = 4;

    // figures held at each gate bias point, in the order of a point line
    localparam int GAIN   = 0;
    localparam int TAU    = 1;
    localparam int OFFSET = 2;
    localparam int IDD    = 3;

    real  front_sat_v;
    real  front_order;
    real  buffer_gain;
    real  buffer_pole_hz;
    real  output_sat_v;
    real  output_order;
    real  gate_zero_v;
    real  gate_step_v;
    real  front_floor;

    int   point_count;
    real  point_vg  [0:POINTS-1];
    real  law       [0:LAWS-1][0:POINTS-1];
    real  curvature [0:LAWS-1][0:POINTS-1];

    // per code, from the laws
    real  vg_of         [0:CODES-1];
    real  front_gain    [0:CODES-1];
    real  front_alpha   [0:CODES-1];
    real  offset_v      [0:CODES-1];
    real  idd_a         [0:CODES-1];
    logic floor_flag    [0:CODES-1];

    real  buffer_alpha;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real  m = 0.0;                                    // front pole
    real  b = 0.0;                                    // IF buffer pole

    // ------------------------------------------------------------------------
    // Laws
    // ------------------------------------------------------------------------

    function automatic real not_a_number();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    function automatic bit finite(input real x);
        return (x - x) == 0.0;
    endfunction

    // a time constant of zero is no pole
    function automatic real alpha_of_tau(input real tau_s);
        if (!finite(tau_s))
            return not_a_number();
        if (!(tau_s > 0.0))
            return 1.0;
        return 1.0 - $exp(-STEP * 1.0e-12 / tau_s);
    endfunction

    // Natural cubic spline through the points of one law. Its curvature at
    // each point comes from the tridiagonal system of the spline, solved by
    // elimination from the first point down.
    task automatic fit_spline(input int which);
        real h [0:POINTS-1];
        real diagonal [0:POINTS-1];
        real rhs [0:POINTS-1];
        int  last;
        last = point_count - 1;
        for (int i = 0; i < last; i++)
            h[i] = point_vg[i + 1] - point_vg[i];
        curvature[which][0]    = 0.0;
        curvature[which][last] = 0.0;
        diagonal[0] = 1.0;
        rhs[0]      = 0.0;
        for (int i = 1; i < last; i++) begin
            diagonal[i] = 2.0 * (h[i - 1] + h[i]);
            rhs[i] = 6.0 * ((law[which][i + 1] - law[which][i]) / h[i]
                          - (law[which][i] - law[which][i - 1]) / h[i - 1]);
            if (i > 1) begin
                diagonal[i] = diagonal[i] - h[i - 1] * h[i - 1] / diagonal[i - 1];
                rhs[i]      = rhs[i] - h[i - 1] * rhs[i - 1] / diagonal[i - 1];
            end
        end
        for (int i = last - 1; i >= 1; i--)
            curvature[which][i] = (rhs[i] - h[i] * curvature[which][i + 1]) / diagonal[i];
    endtask

    // value of one law at a gate bias; past the end points the end pieces
    // carry on
    function automatic real spline_at(input int which, input real vg);
        int  i = 0;
        real h, a, b;
        while (i < point_count - 2 && vg > point_vg[i + 1])
            i++;
        h = point_vg[i + 1] - point_vg[i];
        a = (point_vg[i + 1] - vg) / h;
        b = (vg - point_vg[i]) / h;
        return a * law[which][i] + b * law[which][i + 1]
             + ((a * a * a - a) * curvature[which][i]
              + (b * b * b - b) * curvature[which][i + 1]) * h * h / 6.0;
    endfunction

    // soft limit (1 + |r|^2n)^(1/2n)
    function automatic real knee(input real ratio, input real order);
        real r;
        r = (ratio < 0.0) ? -ratio : ratio;
        return $pow(1.0 + $pow(r, 2.0 * order), 1.0 / (2.0 * order));
    endfunction

    // ------------------------------------------------------------------------
    // Update
    // ------------------------------------------------------------------------

    task automatic update();
        real a, u, x, y;
        int  k;

        if ($isunknown(code)) begin
            if_out  = not_a_number();
            idd     = not_a_number();
            floored = 1'bx;
            return;
        end
        k = code;

        // A state left non-finite by a code without values restarts from
        // zero, so the codes after it are measured clean.
        if (!finite(m))
            m = 0.0;
        if (!finite(b))
            b = 0.0;

        a = $sqrt(rf_i * rf_i + rf_q * rf_q);
        u = front_gain[k] * rf_i / knee(a / front_sat_v, front_order);
        m = m + front_alpha[k] * (u - m);

        x = buffer_gain * m;
        b = b + buffer_alpha * (x - b);
        y = b / knee(b / output_sat_v, output_order);

        if_out  = y + offset_v[k];
        idd     = idd_a[k];
        floored = floor_flag[k];
    endtask

    // The update runs half a step after the tester's drive edges, so a value
    // driven at a step is taken by the next update without a race.
    initial begin
        load_parameters();
        #(STEP / 2.0);
        forever begin
            update();
            #(STEP);
        end
    end

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    string path;
    int    line_number;

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic byte lower(input byte c);
        return (c >= "A" && c <= "Z") ? c + 8'd32 : c;
    endfunction

    function automatic string lowered(input string text);
        string result = "";
        byte   character;
        for (int i = 0; i < text.len(); i++) begin
            character = lower(text[i]);
            result = {result, string'(character)};
        end
        return result;
    endfunction

    // decimal number: sign, digits with an optional point, optional exponent
    function automatic bit is_decimal(input string text);
        int i = 0;
        int digits = 0;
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

    // nan and inf are taken as numbers, so a broken fit reaches the routine
    // as a non-finite gain rather than stopping the model.
    function automatic real number(input string key, input string text);
        real   value;
        string word = lowered(text);
        if (word == "nan" || word == "+nan" || word == "-nan")
            return not_a_number();
        if (word == "inf" || word == "+inf")
            return 1.0 / 0.0;
        if (word == "-inf")
            return -1.0 / 0.0;
        if (!is_decimal(text) || $sscanf(text, "%f", value) != 1)
            $fatal(1, "%s:%0d: %s has malformed number '%s'", path, line_number, key, text);
        return value;
    endfunction

    function automatic void positive(input string key, input real value);
        if (!(value > 0.0) || !finite(value))
            $fatal(1, "%s: %s must be positive and finite, got %g", path, key, value);
    endfunction

    // words of the current line
    // Tab and carriage return are given by value, because "\r" is not a
    // SystemVerilog escape and would match the letter r.
    localparam int  WORDS  = 11;
    localparam byte TAB    = 8'h09;
    localparam byte RETURN = 8'h0d;

    string words [0:WORDS-1];
    int    word_count;

    // global line: key value
    string global_keys [9] = '{"front_sat_v", "front_order", "buffer_gain",
                               "buffer_pole_hz", "output_sat_v", "output_order",
                               "gate_zero_v", "gate_step_v", "front_floor"};
    bit    global_seen [0:8];

    task automatic global_line();
        real value;
        int  index = -1;
        if (word_count != 2)
            $fatal(1, "%s:%0d: expected a key and a value", path, line_number);
        foreach (global_keys[i])
            if (words[0] == global_keys[i])
                index = i;
        if (index < 0)
            $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, words[0]);
        if (global_seen[index])
            $fatal(1, "%s:%0d: %s repeated", path, line_number, words[0]);
        value = number(words[0], words[1]);
        case (index)
            0: front_sat_v    = value;
            1: front_order    = value;
            2: buffer_gain    = value;
            3: buffer_pole_hz = value;
            4: output_sat_v   = value;
            5: output_order   = value;
            6: gate_zero_v    = value;
            7: gate_step_v    = value;
            8: front_floor    = value;
        endcase
        global_seen[index] = 1;
    endtask

    // point line: point vg_v V front_gain V front_tau_s V offset_v V idd_a V
    string point_keys [5] = '{"vg_v", "front_gain", "front_tau_s", "offset_v", "idd_a"};

    task automatic point_line();
        real values [0:4];
        int  k;
        if (word_count != WORDS)
            $fatal(1, "%s:%0d: point line needs %0d words, has %0d",
                   path, line_number, WORDS, word_count);
        if (point_count == POINTS)
            $fatal(1, "%s:%0d: more than %0d points", path, line_number, POINTS);
        foreach (point_keys[i]) begin
            if (words[1 + 2 * i] != point_keys[i])
                $fatal(1, "%s:%0d: expected key %s, got '%s'",
                       path, line_number, point_keys[i], words[1 + 2 * i]);
            values[i] = number(point_keys[i], words[2 + 2 * i]);
        end
        k = point_count;
        if (!finite(values[0]))
            $fatal(1, "%s:%0d: vg_v must be finite", path, line_number);
        if (k > 0 && !(values[0] > point_vg[k - 1]))
            $fatal(1, "%s:%0d: vg_v %g does not rise past %g", path, line_number,
                   values[0], point_vg[k - 1]);
        if (values[2] < 0.0)
            $fatal(1, "%s:%0d: negative front_tau_s", path, line_number);
        point_vg[k]    = values[0];
        law[GAIN][k]   = values[1];
        law[TAU][k]    = values[2];
        law[OFFSET][k] = values[3];
        law[IDD][k]    = values[4];
        point_count++;
    endtask

    // split a line into words, dropping its comment
    task automatic split(input string line);
        string word = "";
        word_count = 0;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line[i] == "#" || line[i] == " "
                    || line[i] == TAB || line[i] == RETURN) begin
                if (word.len() > 0) begin
                    if (word_count == WORDS)
                        $fatal(1, "%s:%0d: more than %0d words", path, line_number, WORDS);
                    words[word_count] = word;
                    word_count++;
                end
                word = "";
                if (i == line.len() || line[i] == "#")
                    break;
            end else begin
                // substr, because a cast of the byte to a string crashes
                // Icarus 13 here
                word = {word, line.substr(i, i)};
            end
        end
    endtask

    task automatic load_parameters();
        int    fd;
        int    c;
        byte   character;
        string line;

        point_count = 0;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "no +parameters=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot read parameter file %s", path);

        line_number = 0;
        c = 0;
        while (c != -1) begin
            line = "";
            c = $fgetc(fd);
            while (c != -1 && c != "\n") begin
                character = c;
                line = {line, string'(character)};
                c = $fgetc(fd);
            end
            line_number++;
            split(line);
            if (word_count == 0)
                continue;
            if (words[0] == "point")
                point_line();
            else
                global_line();
        end
        $fclose(fd);

        // checks
        foreach (global_keys[i])
            if (!global_seen[i])
                $fatal(1, "%s: %s missing", path, global_keys[i]);
        positive("front_sat_v",  front_sat_v);
        positive("front_order",  front_order);
        positive("output_sat_v", output_sat_v);
        positive("output_order", output_order);
        if (!(buffer_pole_hz >= 0.0) || !finite(buffer_pole_hz))
            $fatal(1, "%s: buffer_pole_hz must be zero or positive", path);
        if (!finite(buffer_gain))
            $fatal(1, "%s: buffer_gain must be finite", path);

        if (!finite(gate_zero_v) || !finite(gate_step_v))
            $fatal(1, "%s: the gate bias law must be finite", path);
        positive("front_floor", front_floor);
        if (point_count < 3)
            $fatal(1, "%s: %0d gate bias points, at least 3 needed", path, point_count);

        // per code: gate bias, then each law at it
        for (int which = 0; which < LAWS; which++)
            fit_spline(which);
        for (int k = 0; k < CODES; k++) begin
            vg_of[k]       = gate_zero_v + k * gate_step_v;
            front_gain[k]  = spline_at(GAIN, vg_of[k]);
            front_alpha[k] = alpha_of_tau(spline_at(TAU, vg_of[k]));
            offset_v[k]    = spline_at(OFFSET, vg_of[k]);
            idd_a[k]       = spline_at(IDD, vg_of[k]);
            floor_flag[k]  = 1'b0;
            if (front_gain[k] <= front_floor) begin
                front_gain[k] = front_floor;
                floor_flag[k] = 1'b1;
            end
        end
        buffer_alpha = alpha_of_tau((buffer_pole_hz == 0.0) ? 0.0 : 1.0 / (2.0 * PI * buffer_pole_hz));
    endtask

endmodule
