# Model bench output read as figures

The first run of the model bench as a command bench printed the SIGNOFF_* environment for a look at what signoff hands over. Every one of those lines was taken as a figure (signoff_vdd, signoff_dir and so on, most of them "none"), because signoff reads any `name=value` or `name = value` line of a command's output as a figure. ngspice echoes lines of the same form in batch mode, and vvp prints its own.

We keep the output of ngspice, iverilog and vvp in logs in the run folder (single.log, train.log, iverilog.log, model_train.log, model_long.log), so the bench prints only its own figures and one `Error:` line when it fails. The settings that the decks hand to the script go through files (coupling.txt, divider_sheet.txt, fit.txt), never through the output.
