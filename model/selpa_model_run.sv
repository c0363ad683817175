// Runs the real-number model on a list of input samples and writes one output code a sample.
`timescale 1ns / 1ps

module selpa_model_run;

    localparam real PERIOD = 50.0;
    localparam int FLUSH = 4;       // periods before the first sample
    localparam int LATENCY = 3;     // periods from a sample to its code

    logic clk = 0;
    logic pd = 1;
    real vin = 0.0;
    logic [5:0] d;
    logic valid;

    selpa_model model (.clk(clk), .pd(pd), .vin(vin), .d(d), .valid(valid));

    // SAMPLES
    real samples [$];
    int codes [$];

    task automatic read_samples(input string path);
        string line, rest;
        real value;
        int file, count, number;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "selpa_model_run: can't open %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            count = $sscanf(line, "%f %s", value, rest);
            if (count != 1)
                $fatal(1, "selpa_model_run: %s line %0d is not one number: %s", path, number, line);
            samples.push_back(value);
        end
        $fclose(file);
        if (samples.size() == 0)
            $fatal(1, "selpa_model_run: %s holds no sample", path);
    endtask

    // RUN
    // Sample k is held through the falling edge that ends period FLUSH + k, and the input moves
    // in the middle of the low phase, as on the transistor ramp.
    initial begin
        string input_path, output_path;
        int file;
        if (!$value$plusargs("samples=%s", input_path) || !$value$plusargs("codes=%s", output_path))
            $fatal(1, "selpa_model_run: needs +samples=FILE and +codes=FILE");
        read_samples(input_path);

        #(PERIOD / 4) pd = 0;
        for (int period = 0; period < FLUSH + samples.size() + LATENCY; period++) begin
            #(PERIOD / 4) clk = 1;
            #(PERIOD / 2) clk = 0;
            if (period >= FLUSH + LATENCY)
                codes.push_back(d);
            #(PERIOD / 8);
            if (period + 1 >= FLUSH && period + 1 - FLUSH < samples.size())
                vin = samples[period + 1 - FLUSH];
            #(PERIOD / 8);
        end

        file = $fopen(output_path, "w");
        if (file == 0)
            $fatal(1, "selpa_model_run: can't write %s", output_path);
        foreach (codes[i])
            $fdisplay(file, "%0d", codes[i]);
        $fclose(file);
        $finish;
    end

endmodule
