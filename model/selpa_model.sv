// Real-number model of the SELPA pipeline, whose bits drive the product's own logic.
`timescale 1ns / 1ps

module selpa_model (
    input  logic       clk,
    input  logic       pd,
    input  real        vin,         // differential input, V
    output logic [5:0] d,
    output logic       valid
);

    localparam real VREF = 0.3;              // sub-DAC step, referred to the stage input
    localparam real STAGE_THRESHOLD = 0.15;
    localparam real FLASH_THRESHOLD = 0.3;

    // PARAMETERS
    // Index 0, 1 and 2 hold the decision regions D = -1, 0 and +1. Stages 1 and 4 have sets of
    // their own, and stage 3 shares the set of the stage-2 MDAC.
    real gain1 [3], offset1 [3], settle1;
    real gain [3], offset [3], settle;
    real gain4 [3], offset4 [3], settle4;
    real stage_offset_high, stage_offset_low;
    real flash_offset_high, flash_offset_mid, flash_offset_low;

    initial read_parameters();

    // STAGE EQUATIONS
    // A stage decides against its two thresholds plus their offsets and amplifies the rest,
    // falling short of the settled residue by its settling error.
    function automatic int decide(input real v);
        logic high, low;
        high = v > STAGE_THRESHOLD + stage_offset_high;
        low  = v > -STAGE_THRESHOLD + stage_offset_low;
        return int'(high) + int'(low) - 1;
    endfunction

    function automatic real residue(input real v, input int decision, input int stage);
        real held;
        held = v - decision * VREF;
        case (stage)
            1:       return (1.0 - settle1) * (gain1[decision + 1] * held + offset1[decision + 1]);
            4:       return (1.0 - settle4) * (gain4[decision + 1] * held + offset4[decision + 1]);
            default: return (1.0 - settle) * (gain[decision + 1] * held + offset[decision + 1]);
        endcase
    endfunction

    function automatic logic [1:0] bits(input int decision);
        return decision < 0 ? 2'b00 : decision == 0 ? 2'b01 : 2'b11;
    endfunction

    // PIPELINE
    // Stage 1, stage 3 and the flash decide as clk falls, stages 2 and 4 as it rises, and each
    // residue is ready for the next stage at the following edge.
    real residue1, residue2, residue3, residue4;
    logic [1:0] s1, s2, s3, s4;
    logic [2:0] flash;
    int decision;

    always @(negedge clk) begin
        flash <= {residue4 > FLASH_THRESHOLD + flash_offset_high,
                  residue4 > flash_offset_mid,
                  residue4 > -FLASH_THRESHOLD + flash_offset_low};
        decision = decide(residue2);
        s3 <= bits(decision);
        residue3 <= residue(residue2, decision, 3);
        decision = decide(vin);
        s1 <= bits(decision);
        residue1 <= residue(vin, decision, 1);
    end

    always @(posedge clk) begin
        decision = decide(residue3);
        s4 <= bits(decision);
        residue4 <= residue(residue3, decision, 4);
        decision = decide(residue1);
        s2 <= bits(decision);
        residue2 <= residue(residue1, decision, 2);
    end

    // LOGIC
    selpa_dig dig (
        .clk   (clk),
        .pd    (pd),
        .s1    (s1),
        .s2    (s2),
        .s3    (s3),
        .s4    (s4),
        .flash (flash),
        .d     (d),
        .valid (valid)
    );

    // PARAMETER FILE
    // One "name value" pair a line, values in volts or as fractions, '#' starts a comment. Every
    // name must appear exactly once, so a missing, repeated, unknown or garbled entry stops the run.
    localparam int COUNT = 26;

    function automatic string parameter_name(input int index);
        case (index)
            0:  return "stage1_gain_minus";
            1:  return "stage1_gain_zero";
            2:  return "stage1_gain_plus";
            3:  return "stage1_offset_minus";
            4:  return "stage1_offset_zero";
            5:  return "stage1_offset_plus";
            6:  return "stage1_settle";
            7:  return "mdac_gain_minus";
            8:  return "mdac_gain_zero";
            9:  return "mdac_gain_plus";
            10: return "mdac_offset_minus";
            11: return "mdac_offset_zero";
            12: return "mdac_offset_plus";
            13: return "mdac_settle";
            14: return "stage4_gain_minus";
            15: return "stage4_gain_zero";
            16: return "stage4_gain_plus";
            17: return "stage4_offset_minus";
            18: return "stage4_offset_zero";
            19: return "stage4_offset_plus";
            20: return "stage4_settle";
            21: return "stage_offset_high";
            22: return "stage_offset_low";
            23: return "flash_offset_high";
            24: return "flash_offset_mid";
            25: return "flash_offset_low";
            default: return "";
        endcase
    endfunction

    task automatic read_parameters();
        string path, line, name, rest;
        real value, values [COUNT];
        bit seen [COUNT];
        int file, count, number, index;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "selpa_model: no parameter file (+params=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "selpa_model: can't open %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "selpa_model: %s line %0d is not 'name value': %s", path, number, line);
            index = -1;
            for (int i = 0; i < COUNT; i++)
                if (parameter_name(i) == name) index = i;
            if (index < 0)
                $fatal(1, "selpa_model: %s line %0d names no parameter: %s", path, number, name);
            if (seen[index])
                $fatal(1, "selpa_model: %s gives %s twice", path, name);
            seen[index] = 1;
            values[index] = value;
        end
        $fclose(file);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) $fatal(1, "selpa_model: %s has no %s", path, parameter_name(i));

        foreach (gain1[i]) begin
            gain1[i]   = values[i];
            offset1[i] = values[3 + i];
            gain[i]    = values[7 + i];
            offset[i]  = values[10 + i];
            gain4[i]   = values[14 + i];
            offset4[i] = values[17 + i];
        end
        settle1           = values[6];
        settle            = values[13];
        settle4           = values[20];
        stage_offset_high = values[21];
        stage_offset_low  = values[22];
        flash_offset_high = values[23];
        flash_offset_mid  = values[24];
        flash_offset_low  = values[25];
    endtask

endmodule
