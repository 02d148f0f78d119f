// Parameter file of the model

class model_params;

    string path;
    real values[string];

    function new(string file_name);
        int fd;
        int line_number;
        string line, name;
        string words[$];
        real value;

        path = file_name;
        fd = $fopen(file_name, "r");
        if (fd == 0)
            $fatal(1, "model: cannot open parameter file %s", file_name);

        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            line = strip_comment(line);
            if (is_blank(line))
                continue;
            split(line, words);
            if (words.size() != 2 || !is_number(words[1]) || $sscanf(words[1], "%f", value) != 1)
                $fatal(1, "model: %s line %0d is not a name and a number: %s", file_name, line_number, line);
            name = words[0];
            if (values.exists(name))
                $fatal(1, "model: %s line %0d sets %s twice", file_name, line_number, name);
            values[name] = value;
        end
        $fclose(fd);
    endfunction

    // A missing name is fatal, never a default
    function real get(string name);
        string measured = one_band_name(name);
        if (!values.exists(name) && measured != "" && values.exists(measured))
            return values[measured];
        if (!values.exists(name))
            $fatal(1, "model: parameter %s is missing from %s", name, path);
        return values[name];
    endfunction

    // One-band file, for the step run: vco_band names the one measured band,
    // whose table stands in for every band, and div_delay_s stands in for
    // every modulus. The step run holds the band with the override, so no
    // other band is used once the loop runs.
    function bit one_band();
        return values.exists("vco_band");
    endfunction

    function string one_band_name(string name);
        if (!one_band())
            return "";
        if (name.len() > 10 && name.substr(0, 6) == "vco_f_b" && name.substr(9, 10) == "_p") begin
            int band = get_count("vco_band", 0);
            if (band > 15)
                $fatal(1, "model: vco_band = %0d in %s is not a band", band, path);
            return $sformatf("vco_f_b%02d%s", band, name.substr(9, name.len() - 1));
        end
        if (name.len() > 13 && name.substr(0, 10) == "div_delay_m" && name.substr(name.len() - 2, name.len() - 1) == "_s")
            return "div_delay_s";
        return "";
    endfunction

    function int get_count(string name, int least);
        real value = get(name);
        if (value != $floor(value) || value < least)
            $fatal(1, "model: %s = %g must be a whole number of at least %0d", name, value, least);
        return int'(value);
    endfunction

    function void set(string name, real value);
        values[name] = value;
    endfunction

    static function string strip_comment(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#")
                return line.substr(0, i - 1);
        return line;
    endfunction

    static function void split(string line, ref string words[$]);
        string word = "";
        words.delete();
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line[i] inside {" ", "\t", "\n", "\r"}) begin
                if (word.len() > 0)
                    words.push_back(word);
                word = "";
            end else
                word = {word, string'(line[i])};
        end
    endfunction

    static function bit is_number(string word);
        bit digits = 0;
        for (int i = 0; i < word.len(); i++) begin
            if (word[i] inside {["0":"9"]})
                digits = 1;
            else if (!(word[i] inside {".", "e", "E", "+", "-"}))
                return 1'b0;
        end
        return digits;
    endfunction

    static function bit is_blank(string line);
        for (int i = 0; i < line.len(); i++)
            if (!(line[i] inside {" ", "\t", "\n", "\r"}))
                return 1'b0;
        return 1'b1;
    endfunction

endclass

// Piecewise-linear table, extended by its end segments
class pwl_table;

    real x[$];
    real y[$];

    function new(model_params params, string what, real xs[$], string y_name, string y_suffix);
        x = xs;
        for (int k = 0; k < xs.size(); k++) begin
            y.push_back(params.get($sformatf("%s%0d%s", y_name, k, y_suffix)));
            if (k > 0 && x[k] <= x[k - 1])
                $fatal(1, "model: %s points must rise (point %0d)", what, k);
        end
    endfunction

    function int segment(real at);
        int k = 0;
        while (k < x.size() - 2 && at > x[k + 1])
            k++;
        return k;
    endfunction

    function real value(real at);
        int k = segment(at);
        return y[k] + slope(at) * (at - x[k]);
    endfunction

    function real slope(real at);
        int k = segment(at);
        return (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
    endfunction

    // Held at the end values outside the table
    function real value_clamped(real at);
        if (at <= x[0])
            return y[0];
        if (at >= x[x.size() - 1])
            return y[y.size() - 1];
        return value(at);
    endfunction

    function real slope_clamped(real at);
        if (at <= x[0] || at >= x[x.size() - 1])
            return 0.0;
        return slope(at);
    endfunction

endclass
