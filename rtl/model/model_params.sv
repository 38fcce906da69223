// Model parameters from the block benches

package model_params;

    // Read a figure by the name its bench prints
    // With +model_params=FILE every figure must be in FILE; without it the design target stands.
    function automatic real figure(input string name, input real target);
        string path, key;
        integer file, found;
        real value;

        if (!$value$plusargs("model_params=%s", path))
            return target;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %f\n", key, value);
            if (found == 2 && key == name) begin
                $fclose(file);
                return value;
            end
        end
        $fclose(file);
        $fatal(1, "model: %s is missing from %s", name, path);
        return 0.0;
    endfunction

endpackage
