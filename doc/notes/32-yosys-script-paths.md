# Liberty path in the synthesis script

The first synth.ys named the liberty file through PDK_ROOT, and Yosys stopped
with "not found". Yosys scripts expand no environment variables, neither
$PDK_ROOT nor ${PDK_ROOT}.

The build now links the kit's typical 1.20 V library to build/ctrl/typical.lib
before Yosys runs, and the script reads that link.
