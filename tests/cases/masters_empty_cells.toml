# A [library] table whose cells array is empty

[library]
cells = []
