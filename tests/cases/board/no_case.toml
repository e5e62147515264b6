# Board description without a case
title = "pad ring board"
