# pfd: an edit of the decision bench's script broke a run that was inside it

What failed: a `signoff sim` run of the bench `model` at typ (run folder
`build/h1-helper/signoff-model-typ`) was inside `benches/model-decisions.sh`, in its loop over the
four cases, when the script's header comment was lengthened. After the loop the run stopped with
`benches/model-decisions.sh: line 98: syntax error near unexpected token 'see'` and the bench
failed, although every case had simulated.

Cause: bash reads a script as it runs it. After a compound command it goes on reading at the byte
offset where that command ended; with the file longer above that point, the offset fell inside a
comment line of the new text.

Fix: the script's body is one brace group ending in `exit 0`, so bash reads all of it before it
runs any of it, and an edit of the script can only reach later runs. The body deck
`benches/model-decisions.sp` is still read once for each case, so an edit of it reaches the
cases of a running bench that have not started. Checked on the edited script: a run at
fast with one case (`benches/pfd/decisions-by-hand`, DEC_CASES=slow5, run folder
`build/h2-pfd/wrapcheck-fast`), and the failure exits (SIGNOFF_DIR unset, an empty netlist, no
case selected: exit 1 each). The failed typ run has to be run again.
