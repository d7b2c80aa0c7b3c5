# Lock window too wide

With four window-delay inverters of L 0.5 um, the lockwin bench at tt flagged none of the 400 ps leads or lags, 20 wrong decisions in all. Two stages of the same inverter give a measured half-window of 198 ps (fb leading) and 196 ps (fb lagging) at tt, 259 ps at slow and 168 ps at fast, with no wrong decision at any corner.
