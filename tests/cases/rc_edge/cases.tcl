# rc_cap boundary cases (checks/limits/rc_cases.tcl): the R+C netlist base_rc.net edited, judged by
# checks/rc/rc_check.tcl against base_c.net. Limit: each net's total C within 2 % of the C-only
# netlist's, or within 2 % of 0.001 fF (0.00002 fF) for a net under 0.001 fF.
# One case a line: name, the edit of the R+C netlist, expected verdict, the nets the FAIL lines must
# name (exactly those). Edit: "scale NET F" multiplies every capacitor with a plate on NET,
# "drop NET" removes them, "add A B FF" adds a capacitor.
base            {}                   PASS {}
y_up_inside     {scale Y 1.019}      PASS {}
y_up_past       {scale Y 1.021}      FAIL {Y}
y_down_inside   {scale Y 0.981}      PASS {}
y_down_past     {scale Y 0.979}      FAIL {Y}
n1_up_inside    {scale n1 1.019}     PASS {}
n1_up_past      {scale n1 1.021}     FAIL {n1}
n1_down_past    {scale n1 0.979}     FAIL {n1}
a_up_past       {scale A 1.021}      FAIL {A}
a_down_past     {scale A 0.979}      FAIL {A}
floor_up_inside   {scale fl 1.038}   PASS {}
floor_up_past     {scale fl 1.042}   FAIL {fl}
floor_down_inside {scale fl 0.962}   PASS {}
floor_down_past   {scale fl 0.958}   FAIL {fl}
net_missing     {drop fl}            FAIL {fl}
net_extra       {add x VNB 0.05f}    FAIL {x}
