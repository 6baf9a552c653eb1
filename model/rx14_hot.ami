| ---------------------------------------------------------------------------
| rx14_hot.ami  AMI parameters of the RX14 receiver, hot slow corner
| ---------------------------------------------------------------------------

(rx14

    (Description "RX14 14 GBd NRZ receiver: CTLE and gain stage with compression, half-rate one-tap DFE")

    (Reserved_Parameters
        (AMI_Version          (Usage Info) (Type String)  (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists       (Usage Info) (Type Boolean) (Value True))
        (Use_Init_Output      (Usage Info) (Type Boolean) (Value False))
        (Max_Init_Aggressors  (Usage Info) (Type Integer) (Value 0))
        (Ignore_Bits          (Usage Info) (Type Integer) (Value 64))
        (Resolve_Exists       (Usage Info) (Type Boolean) (Value False))
    )

    (Model_Specific
        (param_file  (Usage In) (Type String)
            (Corner "rx14_tt.par" "rx14_ss_hot.par" "rx14_ff_cold.par")
            (Description "Parameter file of the corner setting, beside the library"))
        (boost       (Usage In) (Type Integer) (Range 4 0 7)
            (Description "CTLE boost code"))
        (tap         (Usage In) (Type Integer) (Range 0 0 63)
            (Description "DFE tap code"))
        (thr         (Usage In) (Type Integer) (Range 128 0 255)
            (Description "Error slicer threshold code"))
        (trim_even   (Usage In) (Type Integer) (Range 0 -64 63)
            (Description "Even slicer trim, two's complement"))
        (trim_odd    (Usage In) (Type Integer) (Range 0 -64 63)
            (Description "Odd slicer trim, two's complement"))
        (trim_error  (Usage In) (Type Integer) (Range 0 -64 63)
            (Description "Error slicer trim, two's complement"))
        (phase_ps    (Usage In) (Type Float)   (Range 0.0 0.0 142.857)
            (Description "Even sampling instant after time zero of the waveform, ps"))
        (compression (Usage In) (Type Boolean) (List True False)
            (Description "False replaces every static curve by its slope at zero"))
        (loaded_file     (Usage Out) (Type String) (Value "")
            (Description "Parameter file read, as named in param_file"))
        (loaded_corner   (Usage Out) (Type String) (Value "")
            (Description "Corner named inside the parameter file read"))
        (loaded_checksum (Usage Out) (Type String) (Value "")
            (Description "FNV-1a checksum of the parameter file read, 8 hex digits"))
    )
)
