# Ring logic leakage at the fast corner

At ff and 70 C the supply charge per period nearly doubled. pfet_01v8 at
L = 0.15 um leaks about 25 nA/um there. The ring's logic pfets were moved to
L = 0.25 um, which leaks about 3 pA.
