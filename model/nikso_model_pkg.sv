// Shared readers, random numbers and constants of the slice model.
`timescale 1ps/1fs

package nikso_model_pkg;

    // Times inside the model are in ps, parameters in the files are in SI units.
    localparam real PS = 1.0e12;
    localparam int RING = 64;          // front-end history slots seen by the samplers, a power of two
    localparam int CODES = 128;

    // PARAMETER FILE
    real params[string];
    bit params_loaded = 0;

    function automatic string strip_comment(string line);
        string text = "";
        for (int i = 0; i < line.len(); i++) begin
            if (line.getc(i) == "#") break;
            text = {text, string'(line.getc(i))};
        end
        return text;
    endfunction

    function automatic bit blank(string line);
        byte character;
        for (int i = 0; i < line.len(); i++) begin
            character = line.getc(i);
            if (character != " " && character != "\t" && character != "\n" && character != "\r") return 0;
        end
        return 1;
    endfunction

    function automatic string plusarg_path(string name);
        string path;
        if (!$value$plusargs({name, "=%s"}, path))
            $fatal(1, "model: no +%s= file given", name);
        return path;
    endfunction

    function automatic void load_params();
        string path, line, name;
        real value;
        int fd, count, lineno;
        if (params_loaded) return;
        path = plusarg_path("params");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lineno++;
            line = strip_comment(line);
            if (blank(line)) continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "model: %s line %0d is not 'name value': %s", path, lineno, line);
            params[name] = value;
        end
        $fclose(fd);
        params_loaded = 1;
    endfunction

    function automatic real param(string name);
        load_params();
        if (!params.exists(name)) $fatal(1, "model: parameter %s missing from +params file", name);
        return params[name];
    endfunction

    // One column of numbers, used for the pulse response.
    function automatic void read_column(string path, ref real values[$]);
        string line;
        real value;
        int fd, lineno;
        values.delete();
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lineno++;
            line = strip_comment(line);
            if (blank(line)) continue;
            if ($sscanf(line, "%f", value) != 1) $fatal(1, "model: %s line %0d is not a number", path, lineno);
            values.push_back(value);
        end
        $fclose(fd);
        if (values.size() < 2) $fatal(1, "model: %s holds fewer than two samples", path);
    endfunction

    // Four firing times for each code, in ps modulo one 8 GHz period.
    function automatic void read_pi_table(string path, ref real times[CODES][4]);
        string line;
        int fd, lineno, code, count;
        real de, do_, ee, eo;
        bit seen[CODES];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open interpolator table %s", path);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lineno++;
            line = strip_comment(line);
            if (blank(line)) continue;
            count = $sscanf(line, "%d %f %f %f %f", code, de, do_, ee, eo);
            if (count != 5 || code < 0 || code >= CODES)
                $fatal(1, "model: %s line %0d is not 'code t_de t_do t_ee t_eo'", path, lineno);
            times[code][0] = de * PS;
            times[code][1] = do_ * PS;
            times[code][2] = ee * PS;
            times[code][3] = eo * PS;
            seen[code] = 1;
        end
        $fclose(fd);
        for (int i = 0; i < CODES; i++)
            if (!seen[i]) $fatal(1, "model: %s has no line for code %0d", path, i);
    endfunction

    // RUN OPTIONS
    function automatic real plusarg_real(string name, real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return fallback;
    endfunction

    function automatic int plusarg_int(string name, int fallback);
        int value;
        if ($value$plusargs({name, "=%d"}, value)) return value;
        return fallback;
    endfunction

    // The bench writes the pads on this grid and the front end reads them on it.
    function automatic real pad_step();
        real step = plusarg_real("pad_step_ps", 7.8125);
        if (step <= 0.0) $fatal(1, "model: pad step must be positive");
        return step;
    endfunction

    // Floor of x for x above reference - 64, by truncation rather than a rounding call,
    // which is a measurable share of the run time at one call a pad step.
    function automatic longint floor_near(real x, longint reference);
        return reference - 64 + longint'($rtoi(x - real'(reference) + 64.0));
    endfunction

    // RANDOM NUMBERS
    // splitmix64, one stream for each block so that a change in one leaves the others alone
    function automatic longint unsigned next_random(ref longint unsigned state);
        longint unsigned z;
        state = state + 64'h9e3779b97f4a7c15;
        z = state;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        return z ^ (z >> 31);
    endfunction

    function automatic real uniform(ref longint unsigned state);
        return (real'(next_random(state) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss(ref longint unsigned state);
        real u1 = uniform(state);
        real u2 = uniform(state);
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic longint unsigned seed_stream(int index);
        longint unsigned state;
        int seed = plusarg_int("seed", 1);
        state = 64'(seed) * 64'd1000003 + 64'(index);
        void'(next_random(state));
        return state;
    endfunction

endpackage
