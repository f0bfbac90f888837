package step_response;

    // time from the first sample to the first crossing of half the last sample, linearly
    // interpolated; -1 when the record is short, its last value is zero or not a number,
    // or nothing crosses
    function automatic real half_time(input real samples[], input real interval);
        real final_value, half;
        if (samples.size() < 2 || !(interval > 0.0))
            return -1.0;
        final_value = samples[samples.size() - 1];
        if (!(final_value > 0.0 || final_value < 0.0))
            return -1.0;
        half = 0.5 * final_value;
        for (int index = 1; index < samples.size(); index++)
            if ((samples[index - 1] - half) * (samples[index] - half) <= 0.0
                    && samples[index] != samples[index - 1])
                return interval * (index - 1 + (half - samples[index - 1])
                                   / (samples[index] - samples[index - 1]));
        return -1.0;
    endfunction

    // largest distance from the last sample over the record's last tenth, relative to it;
    // -1 when it can't be read
    function automatic real tail_spread(input real samples[]);
        real final_value, spread, distance;
        if (samples.size() < 10)
            return -1.0;
        final_value = samples[samples.size() - 1];
        if (!(final_value > 0.0 || final_value < 0.0))
            return -1.0;
        spread = 0.0;
        for (int index = samples.size() - samples.size() / 10; index < samples.size(); index++) begin
            distance = (samples[index] - final_value) / final_value;
            if (distance < 0.0)
                distance = -distance;
            if (!(distance <= spread))
                spread = distance;
        end
        return spread;
    endfunction

endpackage
