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

    real  front_sat_v;
    real  front_order;
    real  buffer_gain;
    real  buffer_pole_hz;
    real  output_sat_v;
    real  output_order;

    real  front_gain    [0:CODES-1];
    real  front_pole_hz [0:CODES-1];
    real  offset_v      [0:CODES-1];
    real  idd_a         [0:CODES-1];
    logic floor_flag    [0:CODES-1];

    real  front_alpha   [0:CODES-1];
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

    function automatic real alpha(input real pole_hz);
        if (pole_hz == 0.0)
            return 1.0;
        return 1.0 - $exp(-2.0 * PI * pole_hz * STEP * 1.0e-12);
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

    function automatic int code_number(input string text);
        int value = 0;
        if (text.len() == 0 || text.len() > 2)
            $fatal(1, "%s:%0d: malformed code '%s'", path, line_number, text);
        for (int i = 0; i < text.len(); i++) begin
            if (!is_digit(text[i]))
                $fatal(1, "%s:%0d: malformed code '%s'", path, line_number, text);
            value = 10 * value + (text[i] - "0");
        end
        if (value >= CODES)
            $fatal(1, "%s:%0d: code %0d out of range", path, line_number, value);
        return value;
    endfunction

    function automatic void positive(input string key, input real value);
        if (!(value > 0.0) || !finite(value))
            $fatal(1, "%s: %s must be positive and finite, got %g", path, key, value);
    endfunction

    // words of the current line
    // Tab and carriage return are given by value, because "\r" is not a
    // SystemVerilog escape and would match the letter r.
    localparam int  WORDS  = 12;
    localparam byte TAB    = 8'h09;
    localparam byte RETURN = 8'h0d;

    string words [0:WORDS-1];
    int    word_count;

    // global line: key value
    string global_keys [6] = '{"front_sat_v", "front_order", "buffer_gain",
                               "buffer_pole_hz", "output_sat_v", "output_order"};
    bit    global_seen [0:5];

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
        endcase
        global_seen[index] = 1;
    endtask

    // code line: code N front_gain V front_pole_hz V offset_v V idd_a V floor F
    string code_keys [5] = '{"front_gain", "front_pole_hz", "offset_v", "idd_a", "floor"};
    bit    code_seen [0:CODES-1];

    task automatic code_line();
        real values [0:3];
        int  k;
        if (word_count != WORDS)
            $fatal(1, "%s:%0d: code line needs %0d words, has %0d",
                   path, line_number, WORDS, word_count);
        k = code_number(words[1]);
        if (code_seen[k])
            $fatal(1, "%s:%0d: code %0d repeated", path, line_number, k);
        foreach (code_keys[i]) begin
            if (words[2 + 2 * i] != code_keys[i])
                $fatal(1, "%s:%0d: expected key %s, got '%s'",
                       path, line_number, code_keys[i], words[2 + 2 * i]);
            if (i < 4)
                values[i] = number(code_keys[i], words[3 + 2 * i]);
        end
        if (words[11] != "0" && words[11] != "1")
            $fatal(1, "%s:%0d: floor must be 0 or 1, got '%s'", path, line_number, words[11]);
        if (values[1] < 0.0)
            $fatal(1, "%s:%0d: negative front_pole_hz", path, line_number);
        front_gain[k]    = values[0];
        front_pole_hz[k] = values[1];
        offset_v[k]      = values[2];
        idd_a[k]         = values[3];
        floor_flag[k]    = (words[11] == "1");
        code_seen[k]     = 1;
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

        for (int k = 0; k < CODES; k++) begin
            front_gain[k]    = not_a_number();
            front_pole_hz[k] = not_a_number();
            offset_v[k]      = not_a_number();
            idd_a[k]         = not_a_number();
            floor_flag[k]    = 1'bx;
        end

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
            if (words[0] == "code")
                code_line();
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

        for (int k = 0; k < CODES; k++)
            front_alpha[k] = alpha(front_pole_hz[k]);
        buffer_alpha = alpha(buffer_pole_hz);
    endtask

endmodule
