# Lock window too wide

With four window-delay inverters of L 0.5 um, the lockwin bench at tt flagged none of the 400 ps leads or lags, 20 wrong decisions in all. Two stages of the same inverter give a measured half-window of 198 ps (fb leading) and 196 ps (fb lagging) at tt, 259 ps at slow and 168 ps at fast, with no wrong decision at any corner.

When the flip-flops' PMOS went to L 0.18 um for their sleep leakage (pfd-sleep-current.md), the lag at slow grew to 298.8 ps against the 300 ps limit (`signoff sim signoff/lipclk.toml lockwin --corner slow`). The window delay then went from L 0.5 to 0.45 um, which gives a lead and lag of 146 and 186 ps at tt, 189 and 254 ps at slow and 125 and 156 ps at fast, with no wrong decision at any corner.
