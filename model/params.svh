// Parameter file reader shared by the model's blocks.
`ifndef MEKRCTUNE_PARAMS_SVH
`define MEKRCTUNE_PARAMS_SVH

package mekrctune_params;

    string names[$];
    real values[$];

    // Every line is "name = value"; blank lines and lines starting with # are
    // skipped. Anything else stops the simulation.
    task automatic load_params(input string path);
        integer fd, count, line_number;
        string line, name, equals, text, rest;
        real value;
        byte first;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "parameter file %s cannot be opened", path);
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            line_number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"
                   || line[line.len() - 1] == " "))
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0) continue;
            first = line[0];
            if (first == "#") continue;
            name = "";
            equals = "";
            text = "";
            rest = "";
            count = $sscanf(line, "%s %s %s %s", name, equals, text, rest);
            if (count != 3 || equals != "=")
                $fatal(1, "%s line %0d is garbled: %s", path, line_number, line);
            count = $sscanf(text, "%f%s", value, rest);
            if (count != 1) $fatal(1, "%s line %0d is garbled: %s", path, line_number, line);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(fd);
    endtask

    function automatic real get(input string name);
        for (int k = names.size() - 1; k >= 0; k--)
            if (names[k] == name) return values[k];
        $fatal(1, "parameter %s is missing from the parameter file", name);
        return 0.0;
    endfunction

endpackage

`endif
